#-----------------------------------------------------------------------------------------------
# plots.py                the datasheet's plots from sign-off runs
#-----------------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Dict, List, Optional, Sequence, Tuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from trim.procedure import CODES, TARGET_DB  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import ports as ports_bench  # noqa: E402
import touchstone  # noqa: E402
from tsura_bench import SimError  # noqa: E402

RUNS = Path("build/signoff")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
F_LOW, F_HIGH = 5e9, 35e9       # the frequency axis of the S21 plots
SIZE = (6.4, 4.0)               # inches at 100 dpi: 640 x 400 pixels
DPI = 100
MAKE = "make plots"


def style(corner: str) -> str:
    """Hot corners dashed: they lie close to the cold ones."""
    return "--" if corner.endswith("_hot") else "-"


class PlotError(Exception):
    """A run's file is missing or garbled: no plot is drawn."""


# ---------------------------------------------------------------------------------------------
# readers

def text_of(path: Path) -> str:
    if not path.is_file():
        raise PlotError(f"missing file {path} (run `{MAKE}`)")
    return path.read_text(errors="replace")


def number(path: Path, lineno: int, token: str) -> float:
    where = f"{path} line {lineno}" if lineno else str(path)
    try:
        x = float(token)
    except ValueError:
        raise PlotError(f"{where}: {token!r} is not a number") from None
    if not math.isfinite(x):
        raise PlotError(f"{where}: {token!r} is not a finite number")
    return x


def whole(path: Path, lineno: int, token: str) -> int:
    x = number(path, lineno, token)
    if x != int(x) or int(x) not in CODES:
        where = f"{path} line {lineno}" if lineno else str(path)
        raise PlotError(f"{where}: {token!r} is not a code from 0 to 31")
    return int(x)


def read_table(path: Path, columns: Sequence[str], missing: bool = False
               ) -> Tuple[List[Tuple[int, List[str]]], Dict[str, np.ndarray]]:
    """Numbers under a line that names `columns` (bare, as wrdata writes it, or after a #).

    Returns the rows that are not numbers (a code and the word "missing" when `missing`, else
    none) with their line numbers, and each column as an array. Other lines starting with # are
    comments.
    """
    names = list(columns)
    header = False
    others: List[Tuple[int, List[str]]] = []
    rows: List[List[float]] = []
    for lineno, line in enumerate(text_of(path).split("\n"), 1):
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].startswith("#"):
            rest = " ".join(tokens)[1:].split()
            header = header or rest == names
            continue
        if not header:
            if tokens == names:
                header = True
                continue
            raise PlotError(f"{path} line {lineno}: data before the line naming the columns "
                            f"{' '.join(names)}")
        if missing and len(tokens) == 2 and tokens[1] == "missing":
            others.append((lineno, tokens))
            continue
        if len(tokens) != len(names):
            raise PlotError(f"{path} line {lineno}: {len(tokens)} fields, not {len(names)} "
                            f"({' '.join(names)})")
        rows.append([number(path, lineno, t) for t in tokens])
    if not header:
        raise PlotError(f"{path}: no line naming the columns {' '.join(names)}")
    if not rows:
        raise PlotError(f"{path} holds no data")
    data = np.array(rows)
    return others, {n: data[:, i] for i, n in enumerate(names)}


def rising(path: Path, f: np.ndarray) -> None:
    if np.any(np.diff(f) <= 0):
        raise PlotError(f"{path}: the frequencies do not rise")
    if f[0] > F_LOW * 1.001 or f[-1] < F_HIGH * 0.999:
        raise PlotError(f"{path}: the frequencies run from {f[0] / 1e9:g} to {f[-1] / 1e9:g} GHz, "
                        f"not over {F_LOW / 1e9:g} to {F_HIGH / 1e9:g} GHz")


def every_code(path: Path, codes: Sequence[int]) -> None:
    if sorted(codes) != list(CODES):
        raise PlotError(f"{path}: the codes are not 0 to 31, one line each")


def printed_code(run: Path) -> int:
    """The trimmed code that a command bench printed as `code = N` in its command.log."""
    path = run / "command.log"
    found = re.findall(r"^code = (\S+)\s*$", text_of(path), re.M)
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} lines `code = N`, not one")
    return whole(path, 0, found[0])


def printed_figure(run: Path, name: str) -> float:
    """A figure that a command bench printed as `name = x` in its command.log."""
    path = run / "command.log"
    found = re.findall(rf"^{name} = (\S+)\s*$", text_of(path), re.M)
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} lines `{name} = x`, not one")
    return number(path, 0, found[0])


def named_code(path: Path, code: int) -> None:
    """A file whose comment names its code must name the trimmed code."""
    m = re.search(r"^#.*\bat code (\d+)", text_of(path), re.M)
    if m and int(m.group(1)) != code:
        raise PlotError(f"{path} is at code {m.group(1)}, but the run's trimmed code is {code}")


@dataclass
class Run:
    """One bench's run at one corner: its folder and what it simulated."""
    path: Path
    bench: str
    corner: str
    netlist: str = ""

    @property
    def name(self) -> str:
        """The run's folder under build/signoff, as signoff names it (tsura.sim.trim)."""
        return next((p for p in self.path.parts if ".sim." in p), self.path.name)


def run_of(path: Path, bench: str, corner: str) -> Run:
    """Check that the folder is `bench` at `corner`, and read which netlist it simulated."""
    if not path.is_dir():
        raise PlotError(f"missing run folder {path} (run `{MAKE}`)")
    cells = path / "cells.spice"
    lines = text_of(cells).split("\n")
    if lines[0].strip() != f"* The cells of bench {bench}":
        raise PlotError(f"{cells}: not a run of bench {bench} (first line {lines[0].strip()!r})")
    header = path / "header.spice"
    first = text_of(header).split("\n")[0].strip()
    if first != f"* {corner}":
        raise PlotError(f"{header}: not corner {corner} (first line {first!r})")
    extracted, schematic = [], []
    for line in lines[1:]:
        m = re.match(r"^\* (tsura\w*)(, extracted.*)?\s*$", line)
        if m:
            (extracted if m.group(2) else schematic).append(m.group(1))
    if not extracted and not schematic:
        raise PlotError(f"{cells}: no cell is named in its comments")
    if "tsura_core" in extracted and not schematic and len(extracted) > 1:
        return Run(path, bench, corner, "every block extracted (" + ", ".join(sorted(extracted)) + ")")
    if "tsura_core" in extracted:
        netlist = "the extracted core"
    else:
        netlist = "the schematic of the core"
    others = [c for c in schematic if c != "tsura_core"]
    if others:
        netlist += " with " + " and ".join(others) + " as schematics"
    return Run(path, bench, corner, netlist)


def same_netlist(runs: Sequence[Run]) -> str:
    kinds = {r.netlist for r in runs}
    if len(kinds) != 1:
        raise PlotError("the runs simulated different netlists: " +
                        "; ".join(f"{r.path}: {r.netlist}" for r in runs))
    return kinds.pop()


# ---------------------------------------------------------------------------------------------
# each plot's data

@dataclass
class Corner:
    run: Run
    code: int
    freq: np.ndarray                    # Hz
    s21_db: np.ndarray                  # at the trimmed code
    sweep: Dict[int, float]             # |S21| at f0 in dB by code; NaN where missing


def read_s21(path: Path) -> Tuple[np.ndarray, np.ndarray]:
    """A trim code's S21 (wrdata: frequency, real, imag) as frequency and |S21| in dB."""
    _, c = read_table(path, ["frequency", "real(s21)", "imag(s21)"])
    rising(path, c["frequency"])
    mag = np.hypot(c["real(s21)"], c["imag(s21)"])
    if np.any(mag <= 0):
        raise PlotError(f"{path}: |S21| is zero")
    return c["frequency"], 20 * np.log10(mag)


def read_sweep(path: Path) -> Dict[int, float]:
    """sweep.txt of the trim bench: |S21| at f0 by code, NaN for a missing band."""
    missing, c = read_table(path, ["code", "f0_GHz", "s21_dB", "fbw_%", "rej30", "peak"], missing=True)
    gains = {whole(path, 0, str(k)): g for k, g in zip(c["code"], c["s21_dB"])}
    for lineno, tokens in missing:
        gains[whole(path, lineno, tokens[0])] = math.nan
    every_code(path, [int(k) for k in c["code"]] + [int(t[0]) for _, t in missing])
    return gains


def read_corner(trim_dir: Path, corner: str) -> Corner:
    run = run_of(trim_dir / corner, "trim", corner)
    code = printed_code(run.path)
    freq, s21 = read_s21(run.path / f"s21_c{code}.txt")
    sweep = read_sweep(run.path / "sweep.txt")
    if math.isnan(sweep[code]):
        raise PlotError(f"{run.path / 'sweep.txt'}: the trimmed code {code} has no band")
    return Corner(run, code, freq, s21, sweep)


@dataclass
class Ring:
    run: Run
    code: int                           # the trimmed code
    q: Dict[int, float]                 # loaded Q of each fitted code
    unfitted: Dict[int, str] = field(default_factory=dict)      # code: the reason


def read_ring(path: Path) -> Tuple[int, Dict[int, float], Dict[int, str]]:
    """ring.txt of the ring bench: the trimmed code, Q by code, and the codes not fitted."""
    text = text_of(path)
    m = re.search(r"^#.*\btrimmed code (\d+)", text, re.M)
    if not m:
        raise PlotError(f"{path}: no comment names the trimmed code")
    code = int(m.group(1))
    q: Dict[int, float] = {}
    unfitted: Dict[int, str] = {}
    columns = ["code", "ring_ghz", "ring_q", "tau_ns", "decay_db"]
    header = False
    for lineno, line in enumerate(text.split("\n"), 1):
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].startswith("#"):
            header = header or " ".join(tokens)[1:].split() == columns
            continue
        if not header:
            raise PlotError(f"{path} line {lineno}: data before the line naming the columns "
                            f"{' '.join(columns)}")
        k = whole(path, lineno, tokens[0])
        if k in q or k in unfitted:
            raise PlotError(f"{path} line {lineno}: code {k} a second time")
        if tokens[1:3] == ["not", "fitted:"]:
            unfitted[k] = " ".join(tokens[3:]).split(";")[0]
            continue
        if len(tokens) != len(columns):
            raise PlotError(f"{path} line {lineno}: {len(tokens)} fields, not {len(columns)} "
                            f"({' '.join(columns)})")
        q[k] = number(path, lineno, tokens[2])
    if not header:
        raise PlotError(f"{path}: no line naming the columns {' '.join(columns)}")
    if not q:
        raise PlotError(f"{path}: no code's ring was fitted")
    return code, q, unfitted


def read_model_codes(path: Path) -> Dict[int, float]:
    """model_codes.txt of the model bench: the least damped mode's loaded Q by code."""
    _, c = read_table(path, ["code", "f0_ghz", "s21_db", "fbw_pct", "rej30_db", "ring_ghz", "ring_q"])
    codes = [whole(path, 0, str(k)) for k in c["code"]]
    every_code(path, codes)
    return dict(zip(codes, c["ring_q"]))


@dataclass
class Model:
    run: Run
    code: int
    q: Dict[int, float]                 # the model's least damped mode by code
    freq: np.ndarray                    # Hz
    model_db: np.ndarray
    transistors_db: np.ndarray
    noise_freq: np.ndarray              # Hz
    noise_transistors: np.ndarray       # V^2/Hz
    noise_model: np.ndarray


def read_model(model_dir: Path) -> Model:
    run = run_of(model_dir, "model", "tt")
    code = printed_code(run.path)
    q = read_model_codes(run.path / "model_codes.txt")
    s21_path, noise_path = run.path / "model_s21.txt", run.path / "noise.txt"
    _, s = read_table(s21_path, ["freq_hz", "model_db", "transistors_db"])
    _, n = read_table(noise_path, ["freq_hz", "transistors", "model"])
    for path, f in ((s21_path, s["freq_hz"]), (noise_path, n["freq_hz"])):
        rising(path, f)
        named_code(path, code)
    for name in ("transistors", "model"):
        if np.any(n[name] < 0):
            raise PlotError(f"{noise_path}: a negative noise density in column {name}")
    return Model(run, code, q, s["freq_hz"], s["model_db"], s["transistors_db"], n["freq_hz"],
                 n["transistors"], n["model"])


@dataclass
class Ports:
    run: Run
    code: int                           # the trimmed code
    freq: np.ndarray                    # Hz
    sdd: Dict[int, np.ndarray]          # Sdd (frequency, 2, 2) by code: trimmed and code + 2
    mu: Dict[int, np.ndarray]           # the mu factor by code

    @property
    def codes(self) -> List[int]:
        return sorted(self.sdd)

    def reflection(self) -> Tuple[float, str, int, float]:
        """The largest |Sdd11| or |Sdd22|: its value, term, code and frequency."""
        best = (-1.0, "", 0, 0.0)
        for k in self.codes:
            for term, i in (("Sdd11", 0), ("Sdd22", 1)):
                mag = np.abs(self.sdd[k][:, i, i])
                j = int(np.argmax(mag))
                if mag[j] > best[0]:
                    best = (float(mag[j]), term, k, float(self.freq[j]))
        return best

    def least_mu(self) -> Tuple[float, int, float]:
        """The least mu: its value, code and frequency."""
        k = min(self.codes, key=lambda c: float(np.min(self.mu[c])))
        j = int(np.argmin(self.mu[k]))
        return float(self.mu[k][j]), k, float(self.freq[j])


def ports_codes(code: int) -> List[int]:
    """The codes that the ports bench simulates: the trimmed code and code + 2."""
    return sorted({code, min(code + 2, max(CODES))})


def read_sdd(folder: Path, code: int, freq: np.ndarray) -> np.ndarray:
    """Sdd at one code from the ports bench's four drive files (wrdata: the four port voltages)."""
    volts = []
    for p in touchstone.PORTS:
        path = folder / f"drive_c{code}_{p}.txt"
        text_of(path)
        try:
            volts.append(touchstone.read_drive(path, freq)[1])
        except SimError as e:               # names the file
            raise PlotError(f"{folder}: {e}") from None
        except ValueError as e:             # float() of a garbled number
            raise PlotError(f"{path}: a garbled number ({e})") from None
    try:
        return touchstone.sdd(touchstone.mixed_mode(freq, touchstone.s_from_drives(volts))).s
    except SimError as e:
        raise PlotError(f"{folder}, code {code}: {e}") from None


def read_ports(ports_dir: Path) -> Ports:
    """The ports bench's run at tt, checked against the figures that it printed."""
    run = run_of(ports_dir, "ports", "tt")
    code = printed_code(run.path)
    freq = np.linspace(ports_bench.F_START, ports_bench.F_STOP, ports_bench.POINTS)
    sdd = {k: read_sdd(run.path, k, freq) for k in ports_codes(code)}
    try:
        mu = {k: ports_bench.mu_factor(s) for k, s in sdd.items()}
    except SimError as e:
        raise PlotError(f"{run.path}: {e}") from None
    if not all(np.all(np.isfinite(m)) for m in mu.values()):
        raise PlotError(f"{run.path}: the mu factor is not a number at some frequency")
    ports = Ports(run, code, freq, sdd, mu)
    for name, value in (("reflection_max", ports.reflection()[0]), ("mu_min", ports.least_mu()[0])):
        shown = printed_figure(run.path, name)
        if not math.isclose(value, shown, rel_tol=1e-5):
            raise PlotError(f"{run.path}: the drive files give {name} {value:.6g}, the run printed "
                            f"{shown:.6g}")
    return ports


# ---------------------------------------------------------------------------------------------
# the plots

def new_figure(rows: int = 1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.color": "0.85",
                         "legend.fontsize": 8, "legend.frameon": False})
    fig, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=rows > 1)
    return fig, axes


def save(fig, path: Path) -> None:
    import matplotlib.pyplot as plt
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)


def plot_s21_corners(corners: Sequence[Corner], out: Path) -> None:
    fig, ax = new_figure()
    for c in corners:
        keep = (c.freq >= F_LOW) & (c.freq <= F_HIGH)
        ax.plot(c.freq[keep] / 1e9, c.s21_db[keep], lw=1.2, ls=style(c.run.corner),
                label=f"{c.run.corner}, code {c.code}")
    ax.set_xlim(F_LOW / 1e9, F_HIGH / 1e9)
    ax.set_xlabel("Frequency (GHz)")
    ax.set_ylabel("|S21| (dB)")
    ax.set_title(f"|S21| at the trimmed code, five corners (run {corners[0].run.name})")
    ax.legend(loc="lower center")
    save(fig, out)


def plot_gain_code(corners: Sequence[Corner], out: Path) -> None:
    fig, ax = new_figure()
    codes = np.array(list(CODES))
    ax.axhline(TARGET_DB, color="0.4", ls="--", lw=1, label=f"target {TARGET_DB:g} dB")
    for c in corners:
        gains = np.array([c.sweep[k] for k in CODES])
        line, = ax.plot(codes, gains, marker=".", ms=4, lw=1, ls=style(c.run.corner),
                        label=f"{c.run.corner}, trimmed {c.code}")
        ax.plot([c.code], [c.sweep[c.code]], "o", ms=7, mfc="none", color=line.get_color())
    ax.plot([], [], "o", ms=7, mfc="none", color="0.3", label="trimmed code")
    ax.set_xlim(-0.5, 31.5)
    ax.set_xlabel("Code")
    ax.set_ylabel("|S21| at f0 (dB)")
    ax.set_title(f"|S21| at f0 against code, five corners (run {corners[0].run.name})")
    ax.legend(loc="upper left")
    save(fig, out)


def plot_ring_q(ring: Ring, model: Model, out: Path) -> None:
    fig, ax = new_figure()
    ax.plot(list(CODES), [model.q[k] for k in CODES], lw=1.2, color="C0",
            label="model, least damped natural mode")
    codes = sorted(ring.q)
    ax.plot(codes, [ring.q[k] for k in codes], "o", ms=5, color="C1", label="transistors, kick")
    ax.axvline(ring.code, color="0.4", ls=":", lw=1, label=f"trimmed code {ring.code}")
    ax.set_xlim(-0.5, 31.5)
    ax.set_xlabel("Code")
    ax.set_ylabel("Loaded Q")
    ax.set_title(f"Loaded Q of the ring against code, tt (runs {ring.run.name}, {model.run.name})")
    ax.legend(loc="upper left")
    save(fig, out)


def plot_model_vs_transistors(model: Model, out: Path) -> None:
    fig, (top, bottom) = new_figure(2)
    top.plot(model.freq / 1e9, model.transistors_db, lw=1.2, color="C0", label="transistors")
    top.plot(model.freq / 1e9, model.model_db, lw=1.2, ls="--", color="C1", label="model")
    top.set_ylabel("|S21| (dB)")
    top.set_title(f"Model against transistors at code {model.code}, tt (run {model.run.name})")
    top.legend(loc="lower center")
    nv = 1e9
    bottom.plot(model.noise_freq / 1e9, np.sqrt(model.noise_transistors) * nv, lw=1.2, color="C0",
                label="transistors")
    bottom.plot(model.noise_freq / 1e9, np.sqrt(model.noise_model) * nv, lw=1.2, ls="--", color="C1",
                label="model")
    bottom.set_ylabel("Output noise (nV/√Hz)")
    bottom.set_xlabel("Frequency (GHz)")
    bottom.set_xlim(F_LOW / 1e9, F_HIGH / 1e9)
    bottom.legend(loc="upper right")
    save(fig, out)


def plot_ports(ports: Ports, out: Path) -> None:
    fig, (top, bottom) = new_figure(2)
    f = ports.freq / 1e9
    for i, k in enumerate(ports.codes):
        name = f"code {k}" + (" (trimmed)" if k == ports.code else "")
        for term, j, ls in (("|Sdd11|", 0, "-"), ("|Sdd22|", 1, "--")):
            top.plot(f, 20 * np.log10(np.abs(ports.sdd[k][:, j, j])), lw=1.2, ls=ls, color=f"C{i}",
                     label=f"{term}, {name}")
        bottom.plot(f, ports.mu[k], lw=1.2, color=f"C{i}", label=name)
    top.axhline(0, color="0.4", ls=":", lw=1)
    bottom.axhline(1, color="0.4", ls=":", lw=1)
    mu, _, fm = ports.least_mu()
    bottom.plot([fm / 1e9], [mu], "o", ms=6, mfc="none", color="0.3",
                label=f"least {mu:.2f}, {fm / 1e9:.1f} GHz")
    top.set_ylabel("Reflection (dB)")
    top.set_title(f"Port reflection and stability factor mu, tt (run {ports.run.name})")
    top.legend(loc="lower left", ncol=2)
    bottom.set_ylabel("stability factor mu")
    bottom.set_xlabel("Frequency (GHz)")
    bottom.set_xlim(0, ports_bench.F_STOP / 1e9)
    bottom.legend(loc="lower right")
    save(fig, out)


# ---------------------------------------------------------------------------------------------
# the record

def listed(items: Sequence[str]) -> str:
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def record(corners: Sequence[Corner], ring: Ring, model: Model, ports: Ports) -> str:
    trim_net = same_netlist([c.run for c in corners])
    codes = listed([f"{c.code} at {c.run.corner}" for c in corners])
    kicked = listed([str(k) for k in sorted(ring.q)])
    rmax, rterm, rcode, rf = ports.reflection()
    mu, mcode, mf = ports.least_mu()
    paragraphs = [
        "Datasheet plots. This file is generated by doc/plots.py from the runs named below, which "
        f"lie under {RUNS}/. Do not edit it by hand.",

        f"s21_corners.png shows |S21| from {F_LOW / 1e9:g} to {F_HIGH / 1e9:g} GHz at the trimmed "
        f"code at the corners {listed([c.run.corner for c in corners])}. It comes from the trim "
        f"bench, run {corners[0].run.name}, whose trimmed codes are {codes}. The netlist is "
        f"{trim_net}.",

        "gain_code.png shows |S21| at f0 against code at the same corners, from the same run's "
        f"sweep.txt, with the {TARGET_DB:g} dB target and the trimmed codes marked. The netlist is "
        f"{trim_net}.",

        f"ring_q.png shows the ring's loaded Q against code at tt. The points are the kicks of the "
        f"ring bench, run {ring.run.name}, at codes {kicked} (trimmed code {ring.code}). The line "
        f"is the least damped natural mode of the model bench, run {model.run.name}. The ring "
        f"bench's netlist is {ring.run.netlist}.",

        f"model_vs_transistors.png shows |S21| and the output noise density at the trimmed code "
        f"{model.code} at tt, the model against the transistors, from the model bench, run "
        f"{model.run.name}. The transistors' netlist is {model.run.netlist}.",

        f"ports.png shows |Sdd11| and |Sdd22| in dB and the stability factor mu (Edwards and Sinsky) from "
        f"{ports_bench.F_START / 1e9:g} to {ports_bench.F_STOP / 1e9:g} GHz at "
        + listed([f"code {k}" + (" (trimmed)" if k == ports.code else "") for k in ports.codes])
        + f" at tt, from the ports bench, run {ports.run.name}. The largest reflection is {rmax:.4f} "
        f"({rterm} at code {rcode}, {rf / 1e9:g} GHz), and the least mu is {mu:.3f} (code {mcode}, "
        f"{mf / 1e9:g} GHz). The netlist is {ports.run.netlist}.",
    ]
    if ring.unfitted:
        paragraphs[3] += " The ring was not fitted at " + listed(
            [f"code {k} ({why})" for k, why in sorted(ring.unfitted.items())]) + "."
    return "\n\n".join(wrap(p) for p in paragraphs) + "\n"


def wrap(text: str, width: int = 100) -> str:
    import textwrap
    return textwrap.fill(text, width, break_on_hyphens=False)


# ---------------------------------------------------------------------------------------------

def arguments(argv: Optional[Sequence[str]]) -> argparse.Namespace:
    p = argparse.ArgumentParser(description="Draw the datasheet's plots from sign-off runs.")
    p.add_argument("--trim", type=Path, default=ROOT / RUNS / "tsura.sim.trim/spec/trim",
                   help="the trim bench's runs, one folder a corner (default: %(default)s)")
    p.add_argument("--ring", type=Path, default=ROOT / RUNS / "tsura.sim.ring/spec/ring/tt",
                   help="the ring bench's run at tt (default: %(default)s)")
    p.add_argument("--model", type=Path, default=ROOT / RUNS / "tsura.sim.model/spec/model/tt",
                   help="the model bench's run at tt (default: %(default)s)")
    p.add_argument("--ports", type=Path, default=ROOT / RUNS / "tsura.sim.ports/spec/ports/tt",
                   help="the ports bench's run at tt (default: %(default)s)")
    p.add_argument("--corners", default=",".join(CORNERS),
                   help="the trim's corners (default: %(default)s)")
    p.add_argument("--out", type=Path, default=ROOT / "doc", help="where the plots go (default: doc)")
    return p.parse_args(argv)


def run(args: argparse.Namespace) -> List[Path]:
    """Read every run first, then draw: a missing or garbled file leaves doc/ untouched."""
    corners = [read_corner(args.trim, c) for c in args.corners.split(",") if c]
    if not corners:
        raise PlotError("no corners")
    tt = next((c for c in corners if c.run.corner == "tt"), None)
    ring_run = run_of(args.ring, "ring", "tt")
    code, q, unfitted = read_ring(ring_run.path / "ring.txt")
    ring = Ring(ring_run, code, q, unfitted)
    model = read_model(args.model)
    ports = read_ports(args.ports)
    for who, k in ((f"the ring run {ring_run.path}", ring.code), (f"the model run {model.run.path}", model.code),
                   (f"the ports run {ports.run.path}", ports.code)):
        if tt is not None and k != tt.code:
            raise PlotError(f"{who} trimmed code {k}, the trim run at tt code {tt.code}: "
                            f"the runs are of different designs (run `{MAKE}`)")
    if not args.out.is_dir():
        raise PlotError(f"missing output folder {args.out}")

    text = record(corners, ring, model, ports)
    paths = [args.out / n for n in ("s21_corners.png", "gain_code.png", "ring_q.png",
                                    "model_vs_transistors.png", "ports.png", "plots.txt")]
    plot_s21_corners(corners, paths[0])
    plot_gain_code(corners, paths[1])
    plot_ring_q(ring, model, paths[2])
    plot_model_vs_transistors(model, paths[3])
    plot_ports(ports, paths[4])
    paths[5].write_text(text)
    return paths


def main(argv: Optional[Sequence[str]] = None) -> int:
    try:
        for path in run(arguments(argv)):
            print(f"wrote {path}")
    except PlotError as e:
        print(f"plots.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
