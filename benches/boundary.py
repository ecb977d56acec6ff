#-----------------------------------------------------------------------------------------------
# boundary.py             stable resistance at one port, the other reactive
#-----------------------------------------------------------------------------------------------
import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
from tsura_bench import SimError, env, figure, log, main, run_dir, trimmed  # noqa: E402

from model import core as coremod  # noqa: E402
from model.network import read_values  # noqa: E402
from model.ports import (BOUNDARY_OHMS, PortNetwork, Termination, boundary,  # noqa: E402
                         boundary_cases)
from model.values import ModelError  # noqa: E402

# With one port open, shorted, at 150 fF or at 1 nH (each side to ground), the model finds the
# ranges of differential resistance at the other port for which every natural mode from 0.1 to
# 40 GHz decays, at the trimmed code + 2.  The core's table comes from block runs as in the model
# bench.  With --confirm (or `--at confirm=1` under signoff sim) the narrowest case is kicked on
# transistors just inside and just outside its edge.

TABLE = "boundary.txt"
POINTS = "boundary_points.txt"
KIND_NAMES = {("open", None): "open", ("short", None): "short", ("c", 150e-15): "c150f",
              ("l", 1e-9): "l1n"}                                        # benches/terminations.py
PORT_NAMES = {"input": "in", "output": "out"}
CONFIRM_STEP = 1.2          # the kicks' R: the edge times or over this, on either side
INTEGRATOR_OHMS = 25.0      # the least damping is also printed from here up


def kind_name(t: Termination) -> str:
    name = KIND_NAMES.get((t.kind, t.value))
    if name is None:
        raise SimError(f"benches/terminations.py has no kind for {t.label}")
    return name


def ohms(r: float) -> str:
    return f"{r / 1e3:.3g} kohm" if r >= 1e3 else f"{r:.3g} ohm"


def span(b) -> str:
    if not b.intervals:
        return "none"
    return ", ".join(f"{ohms(i.lo)}{' (search end)' if i.lo_open else ''} to "
                     f"{ohms(i.hi)}{' (search end)' if i.hi_open else ''}" for i in b.intervals)


def core_table():
    """The core's admittance at both ends of the temperature range (the model bench's block runs,
    without noise) and the resonator's kit devices at the corner."""
    ys = []
    for t in model_bench.TEMPS:
        y, _, _ = model_bench.core_run(f"core_t{t:g}", model_bench.header(temp=t), model_bench.TABLE_CODES,
                                       model_bench.WIDE_FREQS, noise=False, kit=False)
        ys.append(y)
    y = np.stack(ys)
    wide = coremod.CoreTable(np.array(model_bench.TEMPS), np.array(model_bench.TABLE_CODES),
                             model_bench.WIDE_FREQS, y, np.zeros(y.shape[:3] + (2, 2), complex))
    coremod.save(wide, run_dir() / "core_table.txt", f"corner {env('SIGNOFF_CORNER')}")
    kits = model_bench.core_run("kit", model_bench.header(), (), model_bench.FREQS, noise=False)[2]
    (run_dir() / "kit_values.txt").write_text(
        "# kit devices of the resonator cell at this corner (F, ohm), from the block run kit\n"
        + "".join(f"{k} {v:.6e}\n" for k, v in kits.items()))
    return wide, kits


def write_table(results, code, kick_code, temp):
    """One line an interval, or one line 'none', for each case."""
    lines = [f"# boundary: corner {env('SIGNOFF_CORNER')}, {temp:g} C, trimmed code {code}, code {kick_code}",
             f"# differential R at the other port searched from {BOUNDARY_OHMS[0]:g} to {BOUNDARY_OHMS[1]:g} ohm;"
             " an open end is the search's own end",
             "# port kind lo_ohm hi_ohm lo_open hi_open"]
    for (port, term), b in results:
        if not b.intervals:
            lines.append(f"{port} {kind_name(term)} none")
        for i in b.intervals:
            lines.append(f"{port} {kind_name(term)} {i.lo:.6g} {i.hi:.6g} {int(i.lo_open)} {int(i.hi_open)}")
    (run_dir() / TABLE).write_text("\n".join(lines) + "\n")
    rows = ["# the least damped mode at each R searched: sigma / w (negative decays) and frequency",
            "# port kind r_ohm margin ghz"]
    for (port, term), b in results:
        freqs = b.freqs or (math.nan,) * len(b.points)
        rows += [f"{port} {kind_name(term)} {r:.6g} {m:+.6e} {f / 1e9:.4f}" for (r, m), f in zip(b.points, freqs)]
    (run_dir() / POINTS).write_text("\n".join(rows) + "\n")


def narrowest(results):
    """The case with a finite edge whose stable set is narrowest in log R, and that edge (the
    lower one where it has two): (port, termination, edge, stable side up)."""
    found = []
    for (port, term), b in results:
        width = sum(math.log(i.hi / i.lo) for i in b.intervals)
        edges = ([(i.lo, True) for i in b.intervals if not i.lo_open]
                 + [(i.hi, False) for i in b.intervals if not i.hi_open])
        if edges:
            found.append((width, port, term) + min(edges))
    if not found:
        raise SimError("no case has an edge inside the search: nothing to confirm on transistors")
    return min(found, key=lambda x: x[0])[1:]


def confirm(results, kick_code):
    """Kicks of benches/terminations.py with the narrowest case's reactive port and R just inside and
    just outside its edge."""
    import terminations
    port, term, edge, up = narrowest(results)
    inside = edge * CONFIRM_STEP if up else edge / CONFIRM_STEP
    outside = edge / CONFIRM_STEP if up else edge * CONFIRM_STEP
    reactive, other = PORT_NAMES[port], "out" if port == "input" else "in"
    log(f"confirming {port} {term.label}: edge {ohms(edge)}, kicks at {ohms(inside)} (inside) and "
        f"{ohms(outside)} (outside)")
    out = {}
    for where, r in (("inside", inside), ("outside", outside)):
        kind = f"r{r:.4g}"
        terminations.KINDS[kind] = [f"R{{n}} {{node}} 0 {r / 2:.6g}"]       # R/2 a side
        name = f"{reactive} {kind_name(term)} {other} {kind}"
        d = terminations.kick_case(kick_code, name, {reactive: kind_name(term), other: kind}).decay_db
        log(f"  {name}: late over early {d:+.2f} dB")
        out[where] = (r, d)
    figure("confirm_edge_ohm", edge)
    for where, (r, d) in out.items():
        figure(f"confirm_{where}_ohm", r)
        figure(f"confirm_{where}_db", d)


def body():
    ap = argparse.ArgumentParser()
    ap.add_argument("--confirm", action="store_true", help="kick the narrowest case on transistors")
    args = ap.parse_args()
    try:
        do_confirm = args.confirm or float(os.environ.get("SIGNOFF_CONFIRM") or 0) != 0
    except ValueError:
        raise SimError(f"confirm={os.environ['SIGNOFF_CONFIRM']!r} is not a number")
    temp = float(env("SIGNOFF_TEMP"))

    # 1. the core's table and the kit devices, then the trim on transistors
    wide, kits = core_table()
    pn = PortNetwork(read_values(kit=kits).with_wiring(model_bench.res_wiring(model_bench.header())))
    _, r = trimmed()
    kick_code = min(r.code + 2, 31)
    log(f"trimmed code {r.code}; the model at code {kick_code}, {temp:g} C")

    # 2. the search, case by case
    results = []
    for port, term in boundary_cases():
        t = time.time()
        b = boundary(pn, wide, kick_code, temp, port, term)
        (above, r_above), f_above = max(((m, r), f) for (r, m), f in zip(b.points, b.freqs)
                                        if r >= INTEGRATOR_OHMS)
        log(f"  {port} {term.label}: every mode decays at {span(b)} ({len(b.points)} points, "
            f"{time.time() - t:.0f} s); from {INTEGRATOR_OHMS:g} ohm up the least damped is sigma/w "
            f"{above:+.4f} at {ohms(r_above)}, {f_above / 1e9:.2f} GHz")
        results.append(((port, term), b))
    write_table(results, r.code, kick_code, temp)

    figure("code", r.code)
    for (port, term), b in results:
        key = f"{PORT_NAMES[port]}_{kind_name(term)}"
        figure(f"ranges_{key}", len(b.intervals))
        if b.intervals:
            figure(f"r_low_{key}_ohm", b.lowest)
            figure(f"r_high_{key}_ohm", b.highest)

    # 3. on transistors, when asked
    if do_confirm:
        confirm(results, kick_code)


def run():
    try:
        body()
    except ModelError as e:
        raise SimError(f"the model failed: {e}")


if __name__ == "__main__":
    main(run)
