#-----------------------------------------------------------------------------------------------
# ring.py                 the ring's loaded Q against code
#-----------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kick  # noqa: E402
from tsura_bench import SimError, figure, log, main, read_columns, run_dir, trimmed  # noqa: E402

CODES = (0, 4, 8, 12, 16, 20, 24, 28, 31)
KICK_FILES = ("kick.sp", "kick.log", "kick.txt")


def kicked_codes(code):
    """The fixed codes and the trimmed code + 2, in order."""
    return sorted(set(CODES) | {min(code + 2, 31)})


def raised_in(error, function):
    """True when `error` was raised inside `function`."""
    tb = error.__traceback__
    while tb is not None:
        if tb.tb_frame.f_code is function.__code__:
            return True
        tb = tb.tb_next
    return False


def keep_files(code):
    """The kick's deck, log and waveforms as kick_cN.*, so that the next code cannot read them."""
    for name in KICK_FILES:
        path = run_dir() / name
        if path.exists():
            path.rename(path.with_name(name.replace("kick", f"kick_c{code}", 1)))


def ring_at(code):
    """One kick: (ring (q, tau, f) or None, decay_db, why the ring was not fitted)."""
    (run_dir() / "kick.txt").unlink(missing_ok=True)
    try:
        decay, ring, _ = kick.kick_run(code)
        if ring is None:
            return None, decay, "neither resonator's ring was fitted"
        return ring, decay, ""
    except SimError as e:
        # a failed fit of a decaying kick is a result here; any other error voids the run
        if not raised_in(e, kick.ring_of):
            raise
        _, (t, vd1, vd2) = read_columns(run_dir() / "kick.txt")
        log("  decay of both resonators, for ring.txt:")
        return None, max(kick.decay_of(t, vd1), kick.decay_of(t, vd2)), str(e)
    finally:
        keep_files(code)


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
