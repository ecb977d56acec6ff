#-----------------------------------------------------------------------------------------------
# powerdown.py            power-down current, wake-up, and a kick after either transition
#-----------------------------------------------------------------------------------------------
"""At the trimmed code and at code 31, with pd driven through a kit inverter (sg13g2_inv_1):

1. two operating points: pd high, whose supply current is the power-down current, and pd low, the
   running state, whose values are the final values of the wake-up;
2. the release, a coarse run from the power-down state with pd released at T_EDGE: the wake-up time
   runs from the pd edge (pd through vdd/2) to the last time that the reference (the voltage across
   its R, Iref R) or one of the four collector feeds (each HBT's current through its half of a feed
   coil; the DAC's four outputs feed the pairs' two tails) lies more than 1 % from its final value;
3. the assert, a coarse run from the running state with pd asserted at T_EDGE: the supply current
   at its end, which must be back at the power-down level (no latch);
4. a kick from the end of each coarse run: its node voltages are the .nodeset of an operating point,
   which is then kicked and judged as in the kick bench (a fine 2 ps run for the ring, a coarse run
   for growth, latch and rest).

Figures: the power-down current (the worse of the operating point and the end of the assert, at
either code), the wake-up at the trimmed code (wake_us) and at code 31 (wake31_us), and the worse
kick after each transition at either code.
"""
import math
import os
import struct
import sys
from pathlib import Path
from typing import Dict, List, Sequence, Tuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kick import KICK_AT, EDGE, judge_records, run_both, transient  # noqa: E402
from tsura_bench import (SimError, TrimError, env, figure, log, macro_deck, main,  # noqa: E402
                         printed, run_dir, run_ngspice, run_trim, trim_sweep)

T_EDGE = 20e-9              # the pd input's edge
T_RISE = 100e-12            # its rise or fall time, at the inverter's input
RELEASE_END = 2e-6          # twice the wake-up budget
ASSERT_END = 3e-6
STEP = 10e-9                # the coarse runs' output grid
MAX_STEP = 5e-9             # and their largest internal step
BAND = 0.01                 # the wake-up's band: 1 % of the final value

SOURCES = {"vdd", "0", "pdin", "sp", "sn", "c0", "c1", "c2", "c3", "c4"}   # nodes held by sources
REFERENCE = "v(xdut.xbias.r)"
FEEDS = ["l.xdut.xf1.lfp#branch", "l.xdut.xf1.lfn#branch",
         "l.xdut.xf2.lfp#branch", "l.xdut.xf2.lfn#branch"]
FEED_NAMES = ["collector x1p", "collector x1n", "collector x2p", "collector x2n"]


def stdcells() -> str:
    return (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
            / "spice" / "sg13g2_stdcell.spice").as_posix()


def pd_drive(source: str) -> List[str]:
    """pd from a kit inverter, its input from `source` (pdin high: pd low, running)."""
    return [f".include {stdcells()}",
            "Xinv pd pdin vdd 0 sg13g2_inv_1                                   $ the kit's inverter drives pd",
            source]


def static(level: str) -> List[str]:
    return pd_drive(f"Vpdin pdin 0 {level}")


def edge(rising: bool) -> List[str]:
    lo, hi = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return pd_drive(f"Vpdin pdin 0 pwl(0 {lo} {T_EDGE:g} {lo} {T_EDGE + T_RISE:g} {hi})")


# ---------------------------------------------------------------------------------------------
# operating points

def op_deck(code: int) -> str:
    control = ["op",
               "let idd_pd_ua = -i(vdd)*1e6",
               "print idd_pd_ua",
               "alterparam pdon=1",
               "reset",
               "op",
               "let idd_on_ua = -i(vdd)*1e6",
               "print idd_on_ua",
               f"print {REFERENCE}",
               *[f"print {f}" for f in FEEDS]]
    return macro_deck(f"Tsura power-down: operating points at code {code}", ["Vsp sp 0 0", "Vsn sn 0 0"],
                      control, code=code, pd=[".param pdon=0", *static("{pdon*vdd}")])


def one(text: str, name: str) -> float:
    v = printed(text, name)
    if len(v) != 1:
        raise SimError(f"the run printed {len(v)} values of {name}, not one")
    return v[0]


# ---------------------------------------------------------------------------------------------
# the coarse runs, and the raw file that keeps their end state

def coarse_deck(code: int, release: bool) -> str:
    end = RELEASE_END if release else ASSERT_END
    name = "release" if release else "assert"
    control = ["option method=gear",
               f"tran {STEP:g} {end:g} 0 {MAX_STEP:g}",
               "let vhalf = v(vdd)[0]/2",
               "meas tran tedge when v(pd)=$&vhalf " + ("fall=1" if release else "rise=1"),
               "let pd_edge_s = tedge",
               "print pd_edge_s",
               "meas tran idd_end avg i(vdd) from={:g} to={:g}".format(end - 100e-9, end),
               "let idd_end_ua = -idd_end*1e6",
               "print idd_end_ua",
               f"wrdata {name}_watch.txt v(pd) {REFERENCE} {' '.join(FEEDS)}",
               "linearize",
               f"write {name}_state.raw"]
    return macro_deck(f"Tsura power-down: {name} at code {code}, coarse run", ["Vsp sp 0 0", "Vsn sn 0 0"],
                      control, code=code, pd=edge(rising=release))


def read_raw(path: Path) -> Dict[str, Tuple[str, np.ndarray]]:
    """A binary ngspice raw file of real vectors: name -> (type, values)."""
    if not path.exists():
        raise SimError(f"{path.name} was not written")
    data = path.read_bytes()
    at = data.find(b"Binary:\n")
    if at < 0:
        raise SimError(f"{path.name} is not a binary raw file")
    head = data[:at].decode("latin-1").split("\n")
    nvar = npts = None
    names, types = [], []
    i = 0
    while i < len(head):
        line = head[i]
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Flags:") and "real" not in line:
            raise SimError(f"{path.name} holds complex data")
        elif line.startswith("Variables:"):
            for row in head[i + 1:i + 1 + (nvar or 0)]:
                parts = row.split()
                if len(parts) < 3:
                    raise SimError(f"{path.name}: unparsed variable line {row!r}")
                names.append(parts[1])
                types.append(parts[2])
            i += nvar or 0
        i += 1
    if not nvar or not npts or len(names) != nvar:
        raise SimError(f"{path.name}: no variables or points in its header")
    body = data[at + len(b"Binary:\n"):]
    if len(body) < 8 * nvar * npts:
        raise SimError(f"{path.name} holds {len(body)} bytes, not {8 * nvar * npts}")
    vals = np.frombuffer(body[:8 * nvar * npts], dtype="<f8").reshape(npts, nvar)
    return {n: (t, vals[:, k]) for k, (n, t) in enumerate(zip(names, types))}


def end_nodeset(raw: Dict[str, Tuple[str, np.ndarray]]) -> List[str]:
    """.nodeset lines from the last point of every node voltage (not inner nodes of devices, not
    nodes that a source holds)."""
    pairs = []
    for name, (kind, v) in raw.items():
        if kind != "voltage" or "#" in name:
            continue
        node = name[2:-1] if name.lower().startswith("v(") else name
        if node.lower() in SOURCES:
            continue
        pairs.append(f"v({node})={v[-1]:.9g}")
    if len(pairs) < 20:
        raise SimError(f"the state holds only {len(pairs)} node voltages")
    lines = [".nodeset " + " ".join(pairs[:8])]
    lines += ["+ " + " ".join(pairs[k:k + 8]) for k in range(8, len(pairs), 8)]
    return lines


def wake_time(path: Path, finals: Sequence[float], tedge: float) -> Tuple[float, str, List[float]]:
    """(the wake-up time, the signal that settled last, each signal's end off its final value)."""
    if not path.exists():
        raise SimError(f"{path.name} was not written")
    rows = [r.split() for r in path.read_text().split("\n")[1:] if r.strip()]
    a = np.array([[float(x) for x in r] for r in rows])
    if a.shape[1] != 2 + len(finals):
        raise SimError(f"{path.name} has {a.shape[1]} columns, not {2 + len(finals)}")
    t = a[:, 0]
    worst, which, ends = 0.0, "", []
    for k, (final, name) in enumerate(zip(finals, ["reference (Iref R)", *FEED_NAMES])):
        v = a[:, 2 + k]
        off = np.abs(v - final) > BAND * abs(final)
        ends.append(float((v[-1] - final) / final))
        if off[-1]:
            worst, which = math.inf, name
            continue
        last = t[np.nonzero(off)[0][-1] + 1] if off.any() else t[0]
        if last - tedge > worst:
            worst, which = last - tedge, name
    return worst, which, ends


# ---------------------------------------------------------------------------------------------
# the kick from an end state

def kick_from(code: int, state: List[str], running: bool, tag: str):
    ports = [f"Vsp sp 0 dc 0 pwl(0 0 {KICK_AT:g} 0 {KICK_AT + EDGE:g} 0.5m)",
             f"Vsn sn 0 dc 0 pwl(0 0 {KICK_AT:g} 0 {KICK_AT + EDGE:g} -0.5m)"]
    level = "{vdd}" if running else "0"

    def deck(run):
        return macro_deck(f"Tsura power-down: kick at code {code} after the {tag}, {run} run", ports,
                          transient(run), code=code, pd=[*static(level), *state])
    records, text = run_both(deck, f"kick_{tag}")
    return judge_records(records, f"{tag}, "), text


# ---------------------------------------------------------------------------------------------

def at_code(code: int) -> Dict[str, float]:
    tag = f"c{code}"
    text = run_ngspice(op_deck(code), f"op_{tag}")
    idd_pd, idd_on = one(text, "idd_pd_ua"), one(text, "idd_on_ua")
    finals = [one(text, REFERENCE)] + [one(text, f) for f in FEEDS]
    log(f"code {code}: power-down {idd_pd:.4g} uA, running {idd_on:.4g} uA; final Iref R "
        f"{finals[0] * 1e3:.4g} mV, collector feeds " + ", ".join(f"{-f * 1e6:.4g}" for f in finals[1:]) + " uA")

    out = {"idd_pd_ua": idd_pd}
    for release in (True, False):
        name = "release" if release else "assert"
        for f in (f"{name}_watch.txt", f"{name}_state.raw"):
            (run_dir() / f).unlink(missing_ok=True)
        text = run_ngspice(coarse_deck(code, release), f"{name}_{tag}")
        tedge = one(text, "pd_edge_s")
        idd_end = one(text, "idd_end_ua")
        raw = read_raw(run_dir() / f"{name}_state.raw")
        state = end_nodeset(raw)
        (run_dir() / f"{name}_state.raw").unlink()
        if release:
            wake, which, ends = wake_time(run_dir() / "release_watch.txt", finals, tedge)
            log(f"code {code}, release: pd edge at {tedge * 1e9:.2f} ns; wake-up {wake * 1e6:.4g} us "
                f"(last: {which}); at the end, off the final values by "
                + ", ".join(f"{e * 100:+.3f} %" for e in ends) + f"; supply {idd_end:.4g} uA")
            out["wake_us"] = wake * 1e6
        else:
            log(f"code {code}, assert: pd edge at {tedge * 1e9:.2f} ns; supply at the end {idd_end:.4g} uA")
            out["idd_after_ua"] = idd_end
        (run_dir() / f"{name}_watch.txt").rename(run_dir() / f"{name}_watch_{tag}.txt")
        k, _ = kick_from(code, state, release, f"{name}_{tag}")
        log(f"code {code}, kick after the {name}: late over early {k.decay_db:+.1f} dB")
        out[f"decay_{name}_db"] = k.decay_db
    return out


def body():
    bands, _ = trim_sweep()
    try:
        code = run_trim(bands).code
    except TrimError as e:
        raise SimError(f"the trim procedure failed: {e}")
    log(f"trimmed code {code}")
    res = {c: at_code(c) for c in dict.fromkeys((code, 31))}
    worst = lambda key: max(r[key] for r in res.values())         # noqa: E731
    figure("code", code)
    figure("idd_pd_ua", max(worst("idd_pd_ua"), worst("idd_after_ua")))
    figure("idd_pd_op_ua", worst("idd_pd_ua"))
    figure("idd_after_ua", worst("idd_after_ua"))
    for name, c in (("wake_us", code), ("wake31_us", 31)):
        wake = res[c]["wake_us"]
        if not math.isfinite(wake):
            wake = RELEASE_END * 1e6
            log(f"at code {c} a signal is still more than 1 % off its final value at the end of the "
                f"release run: {name} printed as the run's length, {wake:g} us, a lower bound")
        figure(name, wake)
    figure("decay_release_db", worst("decay_release_db"))
    figure("decay_assert_db", worst("decay_assert_db"))


if __name__ == "__main__":
    main(body)
