#-----------------------------------------------------------------------------------------------
# touchstone.py           Touchstone view of the trimmed filter
#-----------------------------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path
from typing import List, Sequence, Tuple

import numpy as np
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tsura_bench import (SimError, env, figure, log, macro_deck, main,  # noqa: E402
                         read_columns, run_dir, run_ngspice, trimmed)

# Single-ended port order, positive then negative of each pair.  skrf's se2gmm(p=2) pairs ports
# (0, 1) into mixed-mode port 1 and (2, 3) into port 2, with vd = v0 - v1 and vc = (v0 + v1) / 2
# (Ferrero and Pirola, as in its docstring and its _T matrix); its mixed-mode order is
# d1, d2, c1, c2, at 2 z0 = 100 ohm differential and z0 / 2 = 25 ohm common.
PORTS = ("inp", "inn", "outp", "outn")
Z0 = 50.0
DRIVE = 0.02                # A into a 50-ohm termination: a Norton source of 1 V EMF
F_START, F_STOP, POINTS = 1e9, 40e9, 391        # 100 MHz steps; holds the trim's 5 to 35 GHz grid
CONV_BAND = (10e9, 20e9)    # where the mode conversion is reported
CONV_FLOOR_DB = -300.0      # a conversion of exactly zero (a mirror-perfect netlist) reads this
FILE_NAME = "tsura_tt.s2p"


# ---------------------------------------------------------------------------------------------
# The deck: the ports' own 50-ohm terminations, each driven in turn by a current source beside it.

def deck(code: int, start: float = F_START, stop: float = F_STOP, points: int = POINTS) -> str:
    ports = ["Vsp sp 0 dc 0", "Vsn sn 0 dc 0",
             "* Norton drives: each port's 50-ohm termination and a current into the port"]
    ports += [f"I{p} 0 {p} dc 0 ac 0" for p in PORTS]
    columns = " ".join(f"real(v({p})) imag(v({p}))" for p in PORTS)
    control = ["set numdgt=12",              # S_jj is 2 v_j - 1: keep the digits
               "save " + " ".join(f"v({p})" for p in PORTS)]
    for p in PORTS:
        control += [f"alter @i{p}[acmag]={DRIVE:g}",
                    f"ac lin {points} {start:g} {stop:g}",
                    f"wrdata drive_{p}.txt {columns}",
                    f"alter @i{p}[acmag]=0"]
    return macro_deck(f"Tsura 4-port S-parameters at code {code}", ports, control, code=code)


def grid() -> np.ndarray:
    return np.linspace(F_START, F_STOP, POINTS)


def read_drive(path: Path, expected_f: np.ndarray = None) -> Tuple[np.ndarray, np.ndarray]:
    """Frequencies and the complex voltages at PORTS (columns) of one drive's wrdata file."""
    names, cols = read_columns(path)
    want = ["frequency"] + [f"{part}(v({p}))" for p in PORTS for part in ("real", "imag")]
    if [n.lower() for n in names] != want:
        raise SimError(f"{path.name}: columns {names}, expected {want}")
    f = np.array(cols[0])
    if expected_f is not None and (f.shape != expected_f.shape
                                   or not np.allclose(f, expected_f, rtol=1e-9, atol=0)):
        raise SimError(f"{path.name}: {f.size} frequencies, not the {expected_f.size} of the grid "
                       f"{expected_f[0]:g} to {expected_f[-1]:g} Hz")
    data = np.array(cols[1:])
    v = (data[0::2] + 1j * data[1::2]).T
    if not np.all(np.isfinite(v)):
        raise SimError(f"{path.name}: a voltage is not a number")
    return f, v


def s_from_drives(volts: Sequence[np.ndarray], current: float = DRIVE, z0: float = Z0) -> np.ndarray:
    """Single-ended S (frequency, i, j) from the node voltages of each drive j.

    A current I beside a z0 termination is a source of EMF I z0 behind z0, whose incident wave gives
    S_ij = 2 v_i / (I z0) - delta_ij.
    """
    n = len(PORTS)
    if len(volts) != n:
        raise SimError(f"{len(volts)} drives, expected one for each of the {n} ports")
    shapes = {np.shape(v) for v in volts}
    if len(shapes) != 1 or len(next(iter(shapes))) != 2 or next(iter(shapes))[1] != n:
        raise SimError(f"drive voltages of shapes {sorted(shapes)}, expected (frequencies, {n}) each")
    for j, v in enumerate(volts):
        if not np.any(np.abs(v[:, j]) > 0):
            raise SimError(f"the drive at {PORTS[j]} gave no voltage at its own port")
    s = np.stack([2 * np.asarray(v) / (current * z0) for v in volts], axis=2)
    return s - np.eye(n)


def mixed_mode(freqs: np.ndarray, s_se: np.ndarray, z0: float = Z0) -> skrf.Network:
    """Mixed-mode network (d1, d2, c1, c2) of a single-ended 4-port in PORTS order."""
    freqs = np.asarray(freqs, dtype=float)
    s_se = np.asarray(s_se)
    if freqs.ndim != 1 or freqs.size < 2:
        raise SimError("the conversion needs at least two frequencies")
    if s_se.shape != (freqs.size, 4, 4):
        raise SimError(f"S has shape {s_se.shape}, expected ({freqs.size}, 4, 4)")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(s_se))):
        raise SimError("S or a frequency is not a number")
    if np.any(np.diff(freqs) <= 0):
        raise SimError("the frequencies do not rise")
    net = skrf.Network(frequency=skrf.Frequency.from_f(freqs, unit="Hz"), s=s_se, z0=z0)
    net.se2gmm(p=2)
    return net


def sdd(mm: skrf.Network) -> skrf.Network:
    """The differential-mode two-port (100-ohm reference)."""
    return mm.subnetwork([0, 1])


def worst_conversion(mm: skrf.Network, f_band=CONV_BAND) -> Tuple[float, str, float]:
    """Largest |Sdc| or |Scd| in dB over the band, with the term and its frequency."""
    f = mm.f
    inside = (f >= f_band[0]) & (f <= f_band[1])
    if not np.any(inside):
        raise SimError(f"no frequency between {f_band[0]:g} and {f_band[1]:g} Hz")
    best = (-math.inf, "", 0.0)
    for name, rows, cols in (("Sdc", slice(0, 2), slice(2, 4)), ("Scd", slice(2, 4), slice(0, 2))):
        mag = np.abs(mm.s[inside][:, rows, cols])
        k, i, j = np.unravel_index(np.argmax(mag), mag.shape)
        if mag[k, i, j] > 0 and 20 * math.log10(mag[k, i, j]) > best[0]:
            best = (20 * math.log10(mag[k, i, j]), f"{name}{i + 1}{j + 1}", f[inside][k])
    if best[0] == -math.inf:
        return CONV_FLOOR_DB, "none", f_band[0]
    return best


def write_s2p(mm: skrf.Network, path: Path, comments: Sequence[str]) -> None:
    """Sdd of a mixed-mode network as a Touchstone 1.0 file, GHz, real and imaginary, R 100."""
    two = sdd(mm)
    if not np.allclose(two.z0, 2 * Z0):
        raise SimError(f"Sdd's reference is {two.z0[0]}, not {2 * Z0:g} ohm")
    two.frequency.unit = "GHz"
    two.comments = "\n".join(" " + c if c else "" for c in comments)
    two.write_touchstone(filename=str(path), form="ri", format_spec_freq="{:.4f}",
                         format_spec_A="{: .10e}", format_spec_B="{: .10e}")


def s21_db_at(path: Path, f: float) -> float:
    """|S21| in dB of a Touchstone two-port at f, linear in dB between its points."""
    if not path.exists():
        raise SimError(f"{path.name} was not written")
    net = skrf.Network(str(path))
    if net.nports != 2 or not (net.f[0] <= f <= net.f[-1]):
        raise SimError(f"{path.name} holds no two-port data at {f / 1e9:.3f} GHz")
    with np.errstate(divide="ignore"):
        db = 20 * np.log10(np.abs(net.s[:, 1, 0]))
    return float(np.interp(f, net.f, db))


def netlist_cells(path: Path) -> List[str]:
    """The subcircuits of a netlist, each with the comment that signoff put above it."""
    cells, last = [], ""
    for line in path.read_text().split("\n"):
        s = line.strip()
        m = re.match(r"\.subckt\s+(\S+)", s, re.I)
        if m:
            note = last[len(m.group(1)):].strip(" ,") if last.startswith(m.group(1)) else ""
            cells.append(f"{m.group(1)} ({note})" if note else f"{m.group(1)} (schematic)")
        if s.startswith("*"):
            last = s.lstrip("* ").strip()
        elif s:
            last = ""
    if not cells:
        raise SimError(f"{path} holds no subcircuit")
    return cells


def header(code: int, f0: float, conv: Tuple[float, str, float], cells: Sequence[str]) -> List[str]:
    db, term, f = conv
    return [
        "Tsura, 15 GHz bandpass filter: differential-mode S-parameters (Sdd) of the trimmed filter",
        "Reference 100 ohm at both ports; port 1 = inp/inn, port 2 = outp/outn",
        "",
        "Generated file: do not edit. Generator benches/touchstone.py, run by make touchstone.",
        f"Run: bench touchstone, corner {env('SIGNOFF_CORNER')}, "
        f"macro cells/tsura.sp over the netlists of {', '.join(cells)}",
        f"Trimmed code {code} (production trim on the same netlists, f0 {f0 / 1e9:.3f} GHz)",
        "Single-ended 4-port from ngspice AC with 50-ohm terminations, each port driven in turn",
        f"Largest mode conversion |Sdc|, |Scd| from {CONV_BAND[0] / 1e9:g} to {CONV_BAND[1] / 1e9:g} GHz: "
        f"{db:.1f} dB ({term} at {f / 1e9:.1f} GHz); this file leaves the common mode out",
        "",
    ]


def body():
    bands, r = trimmed()
    b = bands[r.code]
    log(f"trimmed code {r.code}, f0 {b.f0_ghz:.3f} GHz, |S21| {b.gain_db:.3f} dB in the trim sweep")
    run_ngspice(deck(r.code), "touchstone")

    f = grid()
    volts = [read_drive(run_dir() / f"drive_{p}.txt", f)[1] for p in PORTS]
    mm = mixed_mode(f, s_from_drives(volts))
    conv = worst_conversion(mm)
    cells = netlist_cells(Path(env("SIGNOFF_NETLIST")))
    path = run_dir() / FILE_NAME
    write_s2p(mm, path, header(r.code, b.f0, conv, cells))
    log(f"wrote {path}")

    s21 = s21_db_at(path, b.f0)
    figure("code", r.code)
    figure("s21_db", s21)
    figure("check_db", s21 - b.gain_db)
    figure("conv_db", conv[0])


if __name__ == "__main__":
    main(body)
