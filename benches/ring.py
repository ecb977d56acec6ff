#-----------------------------------------------------------------------------------------------
# ring.py                 the ring's loaded Q against code
#-----------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kick  # noqa: E402
from tsura_bench import figure, log, main, run_dir, trimmed  # noqa: E402

CODES = (0, 4, 8, 12, 16, 20, 24, 28, 31)


def kicked_codes(code):
    """The fixed codes and the trimmed code + 2, in order."""
    return sorted(set(CODES) | {min(code + 2, 31)})


def ring_at(code):
    """One kick: (ring (q, tau, f) or None, decay_db, why no ring was fitted); its records are kept
    as kick_cN_fine.txt and kick_cN_coarse.txt."""
    k = kick.kick_run(code, f"kick_c{code}")
    return k.ring, k.decay_db, k.unfitted


def body():
    _, r = trimmed()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    codes = kicked_codes(r.code)
    log(f"trimmed code {r.code}; kicking codes {', '.join(map(str, codes))}")

    lines = [f"# ring of the kick at each code, corner {corner}, trimmed code {r.code} (benches/ring.py)",
             "# code ring_ghz ring_q tau_ns decay_db",
             "# a code whose ring was not fitted reads: code, not fitted, the reason, decay_db"]
    rings = {}
    for c in codes:
        log(f"code {c}:")
        ring, decay, why = ring_at(c)
        if ring is None:
            log(f"  code {c}: ring not fitted ({why})")
            lines.append(f"{c:4d} not fitted: {why}; decay_db {decay:.2f}")
            continue
        q, tau, f = ring
        rings[c] = q
        lines.append(f"{c:4d} {f / 1e9:8.3f} {q:8.3f} {tau * 1e9:8.4f} {decay:8.2f}")
    (run_dir() / "ring.txt").write_text("\n".join(lines) + "\n")

    figure("code", r.code)
    for c, q in rings.items():
        figure(f"q_c{c}", q)


if __name__ == "__main__":
    main(body)
