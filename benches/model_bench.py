#-----------------------------------------------------------------------------------------------
# model_bench.py          the model against the transistors: gain, noise, ports, yield
#-----------------------------------------------------------------------------------------------
import argparse
import math
import re
import sys
import time
from pathlib import Path
from typing import Dict

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tsura_bench import (AC_POINTS, AC_START, AC_STOP, CODES, ROOT, SimError, TrimError,  # noqa: E402
                         code_alters, code_sources, env, figure, log, macro_deck, main, read_columns,
                         printed, read_sweep, run_dir, run_ngspice, trimmed)
import touchstone                                                   # noqa: E402

from model import core as coremod                                   # noqa: E402
from model.network import CORE_PORTS, KIT_DEVICES, Filter, read_values  # noqa: E402
from model.predict import (Spread, agreement_db, bands, db, least_damped, model_trim, model_yield,  # noqa: E402
                           modes)
from model.nodal import BOLTZMANN                                   # noqa: E402
from model.ports import (PortNetwork, Reflection, reflection, reflection_of, survey,  # noqa: E402
                         survey_cases, worst_case)
from model.values import ModelError, subckt_lines, subckt_params                  # noqa: E402

TEMPS = (0.0, 85.0)                 # the specification's temperature range: the table's ends
TABLE_CODES = (0, 4, 8, 12, 16, 20, 24, 28, 31)
FREQS = np.linspace(AC_START, AC_STOP, AC_POINTS)      # the trim sweep's grid
WIDE_FREQS = np.linspace(0.1e9, 40e9, 400)          # the core table's: 0.1 GHz steps, holds FREQS
NOISE_STEP = 7                      # the core's noise every 0.7 GHz, linear between: 0.04 % at 5 to 35 GHz
MISMATCH_RUNS = 40                  # block runs with mismatch, seeds 1 to 40
MISMATCH_CODES = (0, 8, 16, 24, 31) # their grid: the spread is smooth in code and frequency
MISMATCH_FREQS = np.linspace(8e9, 25e9, 86)
YIELD_SAMPLES = 1000
YIELD_SEED = 1
MISMATCH_SECTIONS = re.compile(r"^(\.lib\s+\S+(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+?)(_mismatch)?\s*$",
                               re.I | re.M)
KIT_FREQ = 15e9                     # kit devices are read at the passband's centre
LOAD_OHMS = 100.0                   # the differential load, 2 x 50 ohm
SP_OHMS = 50.0                      # the S-parameter ports' reference
BLOCK_FARADS = 1e-9                 # each S-parameter port's DC block: 1.6 ohm at 0.1 GHz, taken out
FEED_HENRIES = 1.0                  # the core's DC feed at each x node: 1.6 nS at 0.1 GHz, taken out


# -----------------------------------------------------------------------------------------------
# headers: the corner's, at another temperature, or with mismatch and a seed

def header(temp=None, seed=None) -> Path:
    text = Path(env("SIGNOFF_HEADER")).read_text()
    name = "header"
    if temp is not None:
        text, n = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temp:g}", text, flags=re.M)
        if n != 1:
            raise SimError("the corner's header has no single .temp line")
        name += f"_t{temp:g}"
    if seed is not None:
        text, n = MISMATCH_SECTIONS.subn(lambda m: m.group(1) + m.group(2) + "_mismatch", text)
        if n != 5:
            raise SimError(f"the corner's header names {n} of the 5 libraries with mismatch sections")
        text, n = re.subn(r"\bseed=\d+", f"seed={seed}", text)
        if n != 1:
            raise SimError("the corner's header sets no seed")
        name += f"_s{seed}"
    path = run_dir() / f"{name}.spice"
    path.write_text(text)
    return path


# -----------------------------------------------------------------------------------------------
# block runs: the core (with the bias that feeds it) and the resonator's kit devices

def kit_lines(params):
    """One instance of each kit device of the resonator cell, its far end at AC ground, driven by
    an AC current source (ac 0 until its turn)."""
    lines = []
    for inst, (dev, wp, lp) in KIT_DEVICES.items():
        w, l = params[wp], params[lp]
        node = f"k_{inst.lower()}"
        if dev == "cap_cmim":
            lines.append(f"Xk{inst} {node} 0 cap_cmim w={w:.6g} l={l:.6g}")
            lines.append(f"Rk{inst} {node} 0 1e12")          # a DC path: 1e-12 S against 24 mS
        else:
            lines.append(f"Xk{inst} vdd {node} 0 rppd w={w:.6g} l={l:.6g}")
        lines.append(f"Ik{inst} 0 {node} dc 0 ac 0")
    return lines


NOISE_OUTPUTS = (("a", "v(x1p,x1n)"), ("b", "v(x2p,x2n)"), ("sum", "v(nsum)"), ("quad", "v(nquad)"))


def noise_lines():
    """Noiseless controlled sources that form vA + vB and vA + j b vB, b = w Cq Rq, for the .noise
    runs of the cross-spectrum.  They load no port: E sources draw no input current."""
    return [
        "* the noise cross-spectrum: vA + vB, and vA + j b vB (vB through Cq into a transresistance)",
        "Ensa   nsa    0      x1p x1n  1",
        "Ensum  nsum   nsa    x2p x2n  1",
        "Enq    nq     0      x2p x2n  1",
        f"Cnq    nq     nqc    {coremod.QUAD_FARADS:.6g}",
        "Vnq    nqc    0      0",
        f"Hnq    nqh    0      Vnq  {coremod.QUAD_OHMS:.17g}",
        "Enquad nquad  nsa    nqh 0    1",
    ]


def noise_grid(freqs) -> np.ndarray:
    """Every NOISE_STEP-th point of a grid, ends included: the core's noise is smooth in frequency."""
    if (len(freqs) - 1) % NOISE_STEP:
        raise SimError(f"a grid of {len(freqs)} points has no noise grid of every {NOISE_STEP}th point")
    return np.asarray(freqs)[::NOISE_STEP]


def sp_ports():
    """S-parameter ports at the core's four ports, each through a DC block: a port is 50 ohm to
    ground in every analysis, and would shift the operating point."""
    lines = []
    for k, p in enumerate(CORE_PORTS, 1):
        lines += [f"Cb{p} {p} b{p} {BLOCK_FARADS:g}",
                  f"Vb{p} b{p} 0 dc 0 ac 0 portnum {k} z0 {SP_OHMS:g}"]
    return lines


def feed_lines():
    """The core's DC feed, in this deck only: an ideal inductor from vdd to each x node, open at AC
    and noiseless (the macro feeds the collectors through the feed coils, Rd and lines a1, b2)."""
    return ["* DC feed of the collectors: ideal inductors, open at AC, noiseless",
            *[f"Lfeed{p} vdd {p} {FEED_HENRIES:g}" for p in CORE_PORTS]]


def feed_admittance(freqs) -> np.ndarray:
    """Y of the DC feed at the core's ports, (F, 4, 4): 1 / (j w L) on the diagonal (its far end,
    vdd, is an AC ground)."""
    w = 2 * np.pi * np.asarray(freqs, dtype=float)
    return np.eye(4)[None] / (1j * w[:, None, None] * FEED_HENRIES)


def core_deck(head: Path, codes, freqs, noise: bool, kit: bool, name: str = "core") -> str:
    """Y of the core at its four ports.  With noise, each port is driven in turn by a 1 A AC
    current (Z, then Y = Z^-1), and the open-circuit noise of vA, vB, vA + vB and vA + j b vB
    (NOISE_OUTPUTS) is read on the noise grid; without, one S-parameter run a code gives Y with
    one operating point instead of four (the ports would load the noise runs)."""
    n, f0, f1 = len(freqs), freqs[0], freqs[-1]
    params = subckt_params(ROOT / "cells" / "tsura_res.sp", "tsura_res")
    lines = [
        "* Tsura model: block runs of the core",
        f".include {head}",
        f".include {env('SIGNOFF_NETLIST')}",
        "* the reference first, as in the macro (mismatch is drawn in instance order)",
        "Xbias iref pd vdd 0 tsura_bias",
        "Vpd pd 0 0",                                       # pd low: on
        "Xcore x1p x1n x2p x2n iref c4 c3 c2 c1 c0 vdd 0 tsura_core",
        "Vdd vdd 0 {vdd}",
        f".param code={codes[0] if codes else 0}",
        *code_sources(),
        *feed_lines(),
        *([f"I{p} 0 {p} dc 0 ac 0" for p in CORE_PORTS] if noise else sp_ports()),
        *(kit_lines(params) if kit else []),
        *(noise_lines() if noise else []),
        "* Go straight to gmin stepping: the direct Newton run from zero fails on this circuit",
        "* at every operating point (each AC run makes one), and costs a third of the run time.",
        ".option noopiter",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",                # the cross-spectrum is a difference of densities
        "let level = @vdd[dc]",         # the code pins' level (code_alters: no reset a code)
    ]
    # No save list: with one, ngspice runs no .noise ("no data saved for Noise analysis").  The kit
    # devices are separate one-ports with their far ends at AC ground: one AC run reads them all.
    if kit:
        lines += [f"alter @Ik{inst}[acmag]=1" for inst in KIT_DEVICES]
        lines += [f"ac lin 1 {KIT_FREQ:g} {KIT_FREQ:g}",
                  "wrdata kit.txt " + " ".join(f"v(k_{inst.lower()})" for inst in KIT_DEVICES)]
        lines += [f"alter @Ik{inst}[acmag]=0" for inst in KIT_DEVICES]
    nodes = " ".join(f"v({p})" for p in CORE_PORTS)
    for c in codes:
        lines += code_alters(c)
        if not noise:
            lines += [f"sp lin {n} {f0:g} {f1:g}",
                      f"wrdata s_c{c}.txt " + " ".join(f"S_{i}_{j}" for i in range(1, 5) for j in range(1, 5))]
            continue
        for p in CORE_PORTS:
            lines += [f"alter @I{p}[acmag]=1", f"ac lin {n} {f0:g} {f1:g}",
                      f"wrdata z_c{c}_{p}.txt {nodes}", f"alter @I{p}[acmag]=0"]
        # an op first, once a code: .noise's own operating point fails where gmin stepping is needed
        grid = noise_grid(freqs)
        lines += ["alter @Ix1p[acmag]=1", "op"]
        for out_name, out in NOISE_OUTPUTS:
            lines += [f"noise {out} Ix1p lin {len(grid)} {grid[0]:g} {grid[-1]:g}",
                      "setplot previous",           # the spectrum, made just before the totals
                      f"wrdata {name}_noise_c{c}_{out_name}.txt onoise_spectrum"]
        lines += ["alter @Ix1p[acmag]=0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_complex(path: Path, count: int):
    names, cols = read_columns(path)
    if len(cols) != 1 + 2 * count:
        raise SimError(f"{path.name}: {len(cols)} columns, not {1 + 2 * count}")
    f = np.array(cols[0])
    return f, np.array([np.array(cols[1 + 2 * i]) + 1j * np.array(cols[2 + 2 * i]) for i in range(count)])


def on_grid(freqs, grid, n):
    """N (G, 2, 2) on the noise grid, linear in frequency onto the whole grid (F, 2, 2)."""
    cols = n.reshape(len(grid), -1).T
    out = [np.interp(freqs, grid, c.real) + 1j * np.interp(freqs, grid, c.imag) for c in cols]
    return np.stack(out, -1).reshape(len(freqs), 2, 2)


def read_core(codes, freqs, noise: bool, tag: str):
    """Y (K, F, 4, 4) and the Norton noise matrix N (K, F, 2, 2) from the files a core run wrote.
    The DC feed's admittance is taken off Y; N is the ports' short-circuit noise, which the
    noiseless feed does not change."""
    d = run_dir()
    grid = noise_grid(freqs) if noise else None
    ys, ns = [], []
    for c in codes:
        z = read_z(c, freqs, tag) if noise else read_sp(c, freqs, tag)
        ys.append(np.linalg.inv(z) - feed_admittance(freqs))
        if noise:
            density = {}
            for name, _ in NOISE_OUTPUTS:
                path = d / f"{tag}_noise_c{c}_{name}.txt"
                _, (f, v) = read_columns(path)
                if len(f) != len(grid) or not np.allclose(f, grid, rtol=1e-9):
                    raise SimError(f"{tag}: {path.name} is not on the model's noise grid")
                density[name] = np.array(v) ** 2                     # V^2/Hz
            sv = coremod.cross_spectrum(density["a"], density["b"], density["sum"], density["quad"],
                                        coremod.quadrature_gain(grid))
            ns.append(on_grid(freqs, grid, coremod.norton(z[::NOISE_STEP], sv)))
        else:
            ns.append(np.zeros((len(freqs), 2, 2), dtype=complex))
    return np.stack(ys), np.stack(ns)


def read_z(code, freqs, tag):
    """Z (F, 4, 4) of one code from the four AC runs, a column each."""
    z = np.zeros((len(freqs), 4, 4), dtype=complex)
    for j, p in enumerate(CORE_PORTS):
        path = run_dir() / f"z_c{code}_{p}.txt"
        f, cols = read_complex(path, 4)
        if len(f) != len(freqs) or not np.allclose(f, freqs, rtol=1e-9):
            raise SimError(f"{tag}: {path.name} is not on the model's grid")
        z[:, :, j] = cols.T
        path.unlink()
    return z


def read_sp(code, freqs, tag):
    """Z (F, 4, 4) of one code from its S-parameter run: Z = z0 (I + S)(I - S)^-1, less the
    DC blocks' 1 / (j w C) on the diagonal."""
    path = run_dir() / f"s_c{code}.txt"
    f, cols = read_complex(path, 16)
    if len(f) != len(freqs) or not np.allclose(f, freqs, rtol=1e-9):
        raise SimError(f"{tag}: {path.name} is not on the model's grid")
    s = cols.T.reshape(len(f), 4, 4)                  # S_i_j in row i, column j
    eye = np.eye(4)
    z = SP_OHMS * (eye + s) @ np.linalg.inv(eye - s)
    path.unlink()
    return z - eye / (2j * np.pi * np.asarray(freqs)[:, None, None] * BLOCK_FARADS)


def read_kit():
    path = run_dir() / "kit.txt"
    f, v = read_complex(path, len(KIT_DEVICES))
    out = {}
    for (inst, (dev, _, _)), z in zip(KIT_DEVICES.items(), v[:, 0]):
        y = 1 / z
        out[inst] = float(y.imag / (2 * math.pi * f[0])) if dev == "cap_cmim" else float(1 / y.real)
    path.unlink()
    return out


def core_run(name, head, codes, freqs, noise=True, kit=True):
    t = time.time()
    run_ngspice(core_deck(head, codes, freqs, noise, kit, name), name)
    y, n = read_core(codes, freqs, noise, name) if codes else (None, None)
    k = read_kit() if kit else {}
    log(f"{name}: {time.time() - t:.0f} s")
    return y, n, k


# -----------------------------------------------------------------------------------------------
# the drawn resonator block's own capacitance at its pins: wiring and the MIMs' bottom plates

RES_PINS = ("inp inn outp outn a1p a1n b2p b2n f1p f1n f2p f2n np nn ma1p ma1n mb1p mb1n ma2p ma2n "
            "mb2p mb2n").split()
WIRING_FREQ = 15e9


def res_wiring(head: Path) -> Dict[str, float]:
    """Each pin's capacitance to AC ground, every other pin grounded, of the block's wiring alone: the
    resonator block of the netlist that signoff hands the bench (the extracted layout) with its
    devices (X lines) left out, so that its parasitic capacitors (wires, the MIMs' bottom plates)
    remain, at 15 GHz. The model keeps its own devices: a slip that moves one is not taken in."""
    lines = subckt_lines(Path(env("SIGNOFF_NETLIST")).read_text(), "tsura_res")
    if not lines or lines[-1].split()[0].lower() != ".ends":
        raise SimError("the netlist holds no whole subcircuit tsura_res")
    body = [".subckt tsura_res_wiring " + " ".join(lines[0].split()[2:])]
    for line in lines[1:-1]:
        kind = line[0].lower()
        if kind in "cr":
            body.append(line)
        elif kind != "x":
            raise SimError(f"tsura_res in the netlist: an element this bench does not know: {line!r}")
    body.append(".ends tsura_res_wiring")
    (run_dir() / "tsura_res_wiring.sp").write_text("\n".join(body) + "\n")
    lines = ["* Tsura model: the resonator block's wiring at its pins",
             f".include {head}", f".include {run_dir() / 'tsura_res_wiring.sp'}", "Vdd vdd 0 {vdd}",
             "Xw " + " ".join(f"w_{p}" for p in RES_PINS) + " vdd 0 tsura_res_wiring",
             *[f"Vw_{p} w_{p} 0 dc 0 ac 0" for p in RES_PINS]]
    control = [".control", "op"]
    for p in RES_PINS:
        control += [f"alter vw_{p} ac = 1",
                    f"ac lin 1 {WIRING_FREQ:g} {WIRING_FREQ:g}",
                    f"let cw = -imag(i(vw_{p}))/(2*pi*{WIRING_FREQ:g})",
                    "print cw",
                    f"alter vw_{p} ac = 0"]
    log_text = run_ngspice("\n".join(lines + control + [".endc", ".end"]) + "\n", "res_wiring")
    cw = printed(log_text, "cw")
    if len(cw) != len(RES_PINS):
        raise SimError(f"the wiring run printed {len(cw)} capacitances, not {len(RES_PINS)}")
    out = dict(zip(RES_PINS, cw))
    log("resonator block's wiring at its pins: " + ", ".join(f"{p} {out[p] * 1e15:.2f} fF" for p in RES_PINS))
    return out


# -----------------------------------------------------------------------------------------------
# the macro's own output noise at one code

RPPD_NOISE = re.compile(r"^onoise_total_(\S+\.nr1)_(?:body thermal noise|end \d resistance thermal noise)"
                        r" = ([-+0-9.eE]+)\s*$", re.M)


def macro_noise(code: int):
    """The macro's output noise density (V^2/Hz) on the model's grid, and the rppd resistors' share
    of the integrated output noise in %.  The run lists each device's integrated contribution (the
    last argument of noise, 1, keeps a contribution at every point; a larger one thins the
    spectrum too), so that the bench sees the poly resistors make thermal noise before it quotes a
    noise figure."""
    control = ["op",          # no save list, and an op first: see core_deck
               f"noise v(outp,outn) Vsp lin {AC_POINTS} {AC_START:g} {AC_STOP:g} 1",
               "setplot previous", "wrdata onoise.txt onoise_spectrum",
               "setplot next", "print all"]                # the totals, by device
    deck = macro_deck(f"Tsura output noise at code {code}",
                      ["Vsp sp 0 dc 0 ac 0.5", "Vsn sn 0 dc 0 ac 0.5 180"], control, code=code)
    text = run_ngspice(deck, "noise")
    _, (f, v) = read_columns(run_dir() / "onoise.txt")
    if len(f) != AC_POINTS:
        raise SimError("onoise.txt is not on the model's grid")
    psd = np.array(v) ** 2
    # The share is taken against the spectrum's own integral: ngspice's integrated total can read
    # nan (seen for a coil loss resistor of the network with C3 miswired).
    parts = RPPD_NOISE.findall(text)
    if not parts:
        raise SimError("the noise run lists no rppd contribution")
    share = 100 * sum(float(x) ** 2 for _, x in parts) / np.trapezoid(psd, np.array(f))
    if not share > 0:
        raise SimError("the rppd resistors make no thermal noise in the .noise run: no noise figure")
    log(f"rppd thermal noise: {len({n for n, _ in parts})} resistors, {share:.1f} % of the output noise")
    return psd, share


def at(freqs, values, f):
    return float(np.interp(f, freqs, values))


# -----------------------------------------------------------------------------------------------
# the ports: natural modes over the termination grid, and the reflection

def terminations_survey(pn: PortNetwork, wide, code: int, temp: float) -> None:
    """The least damped mode of each termination case from 0.1 to 40 GHz; the worst is printed."""
    t = time.time()
    results = survey(pn, wide, code, temp, survey_cases())
    worst = worst_case(results)
    (run_dir() / "model_terminations.txt").write_text(
        f"# the model's least damped mode at code {code} for each termination case\n"
        "# ring_ghz sigma_per_ns ring_q case\n"
        + "".join(f"{r.mode.freq / 1e9:.4f} {r.mode.sigma / 1e9:+.5f} {r.mode.q:.4f} {r.terms.label}\n"
                  for r in results))
    m = worst.mode
    log(f"terminations: {len(results)} cases at code {code} in {time.time() - t:.0f} s; least damped: "
        f"{worst.terms.label}, {m.freq / 1e9:.3f} GHz, Q {m.q:.2f} ({'grows' if not m.decays else 'decays'})")
    figure("model_worst_q", m.q)
    figure("model_worst_sigma", m.sigma / 1e9)         # 1/ns, negative decays
    figure("model_worst_ghz", m.freq / 1e9)


def transistor_ports(code: int) -> Reflection:
    """The macro's 4-port on transistors, each port driven in turn (the Touchstone bench's deck),
    on the core table's wide grid."""
    t = time.time()
    run_ngspice(touchstone.deck(code, WIDE_FREQS[0], WIDE_FREQS[-1], len(WIDE_FREQS)), "ports")
    volts = [touchstone.read_drive(run_dir() / f"drive_{p}.txt", WIDE_FREQS)[1]
             for p in touchstone.PORTS]
    mm = touchstone.mixed_mode(WIDE_FREQS, touchstone.s_from_drives(volts))
    log(f"ports: {time.time() - t:.0f} s")
    return reflection_of(mm.s, WIDE_FREQS)


def ports_agreement(pn: PortNetwork, wide, code: int, temp: float) -> None:
    """Sdd11, Sdd22 and mu of the model and the transistors; the largest |Sdd11| of each."""
    model = reflection(pn, wide, code, temp)
    tran = transistor_ports(code)
    (run_dir() / "ports.txt").write_text(
        f"# |Sdd11|, |Sdd22| and mu at code {code}: the model and the transistors\n"
        "# freq_hz sdd11_model sdd11 sdd22_model sdd22 mu_model mu\n"
        + "".join(f"{f:.6e} {a:.5f} {b:.5f} {c:.5f} {d:.5f} {e:.5f} {g:.5f}\n" for f, a, b, c, d, e, g in
                  zip(WIDE_FREQS, np.abs(model.sdd11), np.abs(tran.sdd11), np.abs(model.sdd22),
                      np.abs(tran.sdd22), model.mu, tran.mu)))
    for name, r in (("transistors", tran), ("model", model)):
        (a, fa), (b, fb), (u, fu) = r.largest("sdd11"), r.largest("sdd22"), r.least_mu()
        log(f"{name} at code {code}: |Sdd11| {a:.4f} at {fa / 1e9:.1f} GHz, |Sdd22| {b:.4f} at "
            f"{fb / 1e9:.1f} GHz, least mu {u:.4f} at {fu / 1e9:.1f} GHz")
    diff = np.abs(np.abs(model.sdd11) - np.abs(tran.sdd11))
    k = int(np.argmax(diff))
    log(f"largest difference of |Sdd11| over the band: {diff[k]:.4f} at {WIDE_FREQS[k] / 1e9:.1f} GHz")
    figure("sdd11_max", tran.largest("sdd11")[0])
    figure("sdd22_max", tran.largest("sdd22")[0])
    figure("mu_min", tran.least_mu()[0])
    figure("sdd11_model", model.largest("sdd11")[0])
    figure("sdd22_model", model.largest("sdd22")[0])
    figure("mu_model", model.least_mu()[0])
    figure("sdd11_err", abs(model.largest("sdd11")[0] - tran.largest("sdd11")[0]))


# -----------------------------------------------------------------------------------------------

def body():
    try:
        bench()
    except ModelError as e:
        raise SimError(f"the model failed: {e}")


def bench():
    ap = argparse.ArgumentParser()
    ap.add_argument("--runs", type=int, default=MISMATCH_RUNS)
    ap.add_argument("--samples", type=int, default=YIELD_SAMPLES)
    ap.add_argument("--yield-corner", action="append", default=[],
                    help="the corners at which the yield is estimated (the stretch row's)")
    args = ap.parse_args()
    corner_temp = float(env("SIGNOFF_TEMP"))

    # 1. block runs of the core at both ends of the temperature range, or at the corner's own where
    # it is one of them (the other end would enter with weight 0); the kit devices at the corner
    temps = [t for t in TEMPS if math.isclose(t, corner_temp)] or list(TEMPS)
    ys, ns = [], []
    for t in temps:
        y, n, _ = core_run(f"core_t{t:g}", header(temp=t), TABLE_CODES, WIDE_FREQS, kit=False)
        ys.append(y), ns.append(n)
    wide = coremod.CoreTable(np.array(temps), np.array(TABLE_CODES), WIDE_FREQS, np.stack(ys), np.stack(ns))
    coremod.save(wide, run_dir() / "core_table.txt", f"corner {env('SIGNOFF_CORNER')}")
    table = wide.restricted(FREQS)              # the band figures stay on the trim's own grid
    kits = core_run("kit", header(), (), FREQS, noise=False)[2]
    values = read_values(kit=kits).with_wiring(res_wiring(header()))
    log("kit devices: " + ", ".join(f"{k} {v * 1e15:.2f} fF" if k[0] == "C" else f"{k} {v:.1f} ohm"
                                    for k, v in kits.items()))

    # 2. the model's prediction and its own trim
    filt = Filter(values, FREQS)
    mb = bands(filt, table, corner_temp)
    try:
        mt = model_trim(mb)
    except TrimError as e:
        raise SimError(f"the trim procedure failed on the model's prediction: {e}")
    (run_dir() / "kit_values.txt").write_text(
        "# kit devices of the resonator cell at this corner (F, ohm), from the block run kit\n"
        + "".join(f"{k} {v:.6e}\n" for k, v in kits.items()))
    rows = ["# the model at every code: band figures and the least damped natural mode",
            "# code f0_ghz s21_db fbw_pct rej30_db ring_ghz ring_q"]
    rings = {c: least_damped(modes(filt, table, c, corner_temp)) for c in CODES}
    for c in CODES:
        b, m = mb[c], rings[c]
        figs = (f"{b.f0_ghz:.4f} {b.gain_db:.4f} {b.fbw_pct:.3f} {b.rej30_db:.3f}" if b is not None
                else "nan nan nan nan")
        rows.append(f"{c} {figs} {m.freq / 1e9:.4f} {m.q:.4f}")
    (run_dir() / "model_codes.txt").write_text("\n".join(rows) + "\n")

    # 3. the transistors: the trim sweep and the output noise at their trimmed code
    tb, tt = trimmed()
    code = tt.code
    err = agreement_db(mb[code].gain_db, tb[code].gain_db)
    log(f"trimmed code: transistors {code}, model {mt.code}")
    log(f"|S21| at f0, code {code}: transistors {tb[code].gain_db:.3f} dB at {tb[code].f0_ghz:.3f} GHz, "
        f"model {mb[code].gain_db:.3f} dB at {mb[code].f0_ghz:.3f} GHz")
    tran_db = read_sweep([code])[code][1]
    model_db = db(filt.s21(table.at(code, corner_temp)))
    (run_dir() / "model_s21.txt").write_text(
        f"# |S21| in dB at code {code}: the model and the transistors (trim sweep)\n# freq_hz model_db transistors_db\n"
        + "".join(f"{f:.6e} {m:.5f} {t:.5f}\n" for f, m, t in zip(FREQS, model_db, tran_db)))
    figure("code", code)
    figure("model_code", mt.code)
    figure("err_db", err)
    figure("f0_err_pct", 100 * (mb[code].f0 / tb[code].f0 - 1))
    figure("f0_err_abs_pct", abs(100 * (mb[code].f0 / tb[code].f0 - 1)))

    noise_tran, rppd_share = macro_noise(code)
    figure("rppd_noise_pct", rppd_share)
    core_noise = table.noise_at(code, corner_temp)
    noise_model = filt.output_noise(table.at(code, corner_temp), core_noise, corner_temp)
    f0 = tb[code].f0
    nt, nm = at(FREQS, noise_tran, f0), at(FREQS, noise_model, f0)
    apart = filt.output_noise(table.at(code, corner_temp), core_noise * np.eye(2), corner_temp)
    log(f"model output noise at f0: {1e9 * math.sqrt(nm):.4f} nV/rtHz with the pairs' cross-spectrum, "
        f"{1e9 * math.sqrt(at(FREQS, apart, f0)):.4f} without it")
    (run_dir() / "noise.txt").write_text(
        f"# output noise of v(outp, outn) at code {code}, V^2/Hz: the macro's .noise run and the model\n"
        "# freq_hz transistors model\n"
        + "".join(f"{f:.6e} {a:.6e} {b:.6e}\n" for f, a, b in zip(FREQS, noise_tran, noise_model)))
    figure("noise_nv", 1e9 * math.sqrt(nt))
    figure("noise_model_nv", 1e9 * math.sqrt(nm))
    figure("noise_err_db", 10 * math.log10(nm / nt))

    # noise figure at f0 and the input noise in the 3 dB band, on transistors: the source's
    # available kT, through the transducer gain |S21|^2, across the 100-ohm differential load;
    # the model's noise figure from its own noise and |S21| at the same frequency
    gain = 10 ** (tb[code].gain_db / 10)
    kt = BOLTZMANN * (corner_temp + 273.15)
    inside = (FREQS >= tb[code].f_low) & (FREQS <= tb[code].f_high)
    band_v2 = np.trapezoid(noise_tran[inside], FREQS[inside])
    figure("nf_db", 10 * math.log10(nt / (kt * gain * LOAD_OHMS)))
    gain_model = 10 ** (at(FREQS, model_db, f0) / 10)
    figure("nf_model_db", 10 * math.log10(nm / (kt * gain_model * LOAD_OHMS)))
    figure("in_noise_dbm", 10 * math.log10(band_v2 / LOAD_OHMS / gain / 1e-3))

    m = rings[min(code + 2, 31)]
    figure("ring_q", m.q)
    figure("ring_ghz", m.freq / 1e9)

    # 4. the ports at the trimmed code plus two: the model's least damped mode over the
    # termination grid, and its reflection against the transistors'
    kick_code = min(code + 2, 31)
    pn = PortNetwork(values)
    terminations_survey(pn, wide, kick_code, corner_temp)
    ports_agreement(pn, wide, kick_code, corner_temp)

    # 5. yield: mismatch block runs at the corner, then model samples with their spread
    if env("SIGNOFF_CORNER") not in args.yield_corner:
        log(f"no yield at {env('SIGNOFF_CORNER')}: it is estimated at {', '.join(args.yield_corner) or 'no corner'}")
        return
    tables, kitlist = [], []
    for seed in range(1, args.runs + 1):
        y, n, k = core_run(f"mismatch_s{seed}", header(seed=seed), MISMATCH_CODES, MISMATCH_FREQS,
                           noise=False)
        tables.append(coremod.CoreTable(np.array([corner_temp]), np.array(MISMATCH_CODES),
                                        MISMATCH_FREQS, y[None], n[None]))
        kitlist.append(k)
    spread = Spread.of(tables, kitlist)
    t = time.time()
    pct, results = model_yield(values, table.at_temp(corner_temp), spread, args.samples, YIELD_SEED)
    log(f"yield: {args.samples} samples in {time.time() - t:.0f} s")
    fails = [r for r in results if not r.passed]
    for r in fails[:10]:
        log(f"  failed sample: {r.reason}")
    codes = [r.code for r in results if r.code is not None]
    if codes:
        log(f"  trimmed codes {min(codes)} to {max(codes)}")
    figure("yield_pct", pct)


if __name__ == "__main__":
    main(body)
