#-----------------------------------------------------------------------------------------------
# ports.py                port terminations, natural modes and port reflection
#-----------------------------------------------------------------------------------------------
from __future__ import annotations

import math
import numbers
from dataclasses import dataclass
from typing import Callable, List, Optional, Sequence, Tuple

import numpy as np

from .core import CoreTable
from .network import CORE_PORTS, PORT_OHMS, Values, build
from .predict import Mode, least_damped, newton_modes, spline_at_s
from .values import ModelError, spice_number

# The network of network.py without its port resistors, closed at each port by a termination:
# the input port (inp, inn) and the output port (outp, outn) each take one element from each side
# to ground.  With the core's table taken off the j w axis (predict.spline_at_s), the nodal
# matrix with the core in is
#
#     Y(s) = G + s C + Gamma / s + Yt(s) + Yc(s),
#
# Yt the terminations on the port nodes' diagonal.  Natural modes are the zeros of det Y(s).
# Without terminations, the network's admittance at the four port nodes gives the single-ended
# S at 50 ohm, S = (I - Z0 Yp)(I + Z0 Yp)^-1, and the mixed-mode S (d1, d2, c1, c2) at 100 and
# 25 ohm follows as M S M^T.

OPEN_OHMS = 1e6                     # a port left open
SHORT_OHMS = 1.0                    # a port shorted
UNITS = {"open": None, "short": None, "ports": None, "r": "ohm", "l": "H", "c": "F"}
PORT_NODES = {"input": ("inp", "inn"), "output": ("outp", "outn")}
SE_PORTS = ("inp", "inn", "outp", "outn")

WIDE_BAND = (0.1e9, 40e9)           # modes are looked for with their frequency in here
WIDE_STARTS = (tuple(float(f) for f in np.geomspace(0.12e9, 4e9, 10))      # log-spaced below 5 GHz
               + tuple(float(f) for f in np.arange(5e9, 39.1e9, 2e9)))
START_QS = (20.0, -3.0)             # each start's loaded Q; -3 reaches modes that grow fast

# the terminations bench's cases, and the survey's grid at each port, a few values a decade
BENCH_KINDS = (("open", None), ("short", None), ("c", 150e-15), ("l", 1e-9))


def _decades(lo: int, hi: int) -> Tuple[float, ...]:
    """1, 2.2 and 4.7 times each power of ten from 10^lo up to 10^hi."""
    return tuple(float(f"{m}e{e}") for e in range(lo, hi) for m in (1, 2.2, 4.7)) + (float(f"1e{hi}"),)


GRID_R = _decades(0, 6)             # 1 ohm to 1 Mohm
GRID_L = _decades(-10, -8)          # 0.1 to 10 nH
GRID_C = _decades(-14, -11)         # 10 fF to 10 pF

# mixed-mode ports d1 = (inp - inn) / sqrt 2, d2 = (outp - outn) / sqrt 2, c1, c2 likewise summed
MIXED = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / math.sqrt(2)


# -----------------------------------------------------------------------------------------------
# terminations

@dataclass(frozen=True)
class Termination:
    """What closes one port, from each side to ground: open (1 Mohm), short (1 ohm), the benches'
    2 x 50 ohm (ports), or a resistor, an inductor or a capacitor of a given value (r, l, c, in
    ohm, H and F; a SPICE number such as "150f" is taken too)."""
    kind: str
    value: Optional[float] = None

    def __post_init__(self):
        if not isinstance(self.kind, str) or self.kind.lower() not in UNITS:
            raise ModelError(f"unknown termination {self.kind!r}: open, short, ports, r, l or c")
        kind = self.kind.lower()
        object.__setattr__(self, "kind", kind)
        if UNITS[kind] is None:
            if self.value is not None:
                raise ModelError(f"termination {kind} takes no value, not {self.value!r}")
            return
        value = self.value
        if isinstance(value, str):
            value = spice_number(value)
        elif isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ModelError(f"termination {kind}: {value!r} is not a number of {UNITS[kind]}")
        value = float(value)
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"termination {kind}: {value!r} {UNITS[kind]} is not a positive value")
        object.__setattr__(self, "value", value)

    def admittance(self, s: complex) -> complex:
        """Y of one side's element at complex s."""
        if self.kind == "open":
            return 1 / OPEN_OHMS
        if self.kind == "short":
            return 1 / SHORT_OHMS
        if self.kind == "ports":
            return 1 / PORT_OHMS
        if self.kind == "r":
            return 1 / self.value
        if self.kind == "l":
            return 1 / (s * self.value)
        return s * self.value

    @property
    def label(self) -> str:
        if self.kind == "ports":
            return "2 x 50 ohm"
        if self.value is None:
            return self.kind
        scale = {"r": ((1e6, "Mohm"), (1e3, "kohm"), (1, "ohm")),
                 "l": ((1e-9, "nH"), (1e-12, "pH")),
                 "c": ((1e-12, "pF"), (1e-15, "fF"))}[self.kind]
        for factor, unit in scale:
            if self.value >= factor * (1 - 1e-9):
                break
        return f"{self.kind.upper()} {self.value / factor:.3g} {unit}"


PORTS = Termination("ports")


@dataclass(frozen=True)
class Terminations:
    """The terminations of the input and the output port."""
    input: Termination = PORTS
    output: Termination = PORTS

    def __post_init__(self):
        for t in (self.input, self.output):
            if not isinstance(t, Termination):
                raise ModelError(f"a port's termination must be a Termination, not {t!r}")

    @property
    def label(self) -> str:
        return f"input {self.input.label}, output {self.output.label}"


def bench_cases() -> List[Terminations]:
    """The terminations bench's cases: each port in turn, then both together, open, shorted,
    150 fF and 1 nH, the other port at 2 x 50 ohm."""
    out = []
    for ports in (("input",), ("output",), ("input", "output")):
        for kind, value in BENCH_KINDS:
            t = Termination(kind, value)
            out.append(Terminations(**{p: t for p in ports}))
    return out


def grid_cases() -> List[Terminations]:
    """R, L and C values at each port in turn, the other port at 2 x 50 ohm."""
    out = []
    for port in ("input", "output"):
        for kind, values in (("r", GRID_R), ("l", GRID_L), ("c", GRID_C)):
            out += [Terminations(**{port: Termination(kind, v)}) for v in values]
    return out


def survey_cases() -> List[Terminations]:
    """Both ports at 2 x 50 ohm, the bench's cases and the grid, each case once."""
    out: List[Terminations] = []
    for case in [Terminations()] + bench_cases() + grid_cases():
        if case not in out:
            out.append(case)
    return out


# -----------------------------------------------------------------------------------------------
# the network with the core in, closed by its terminations

class PortNetwork:
    """The resonator network with open port nodes, as G, C and Gamma, for any terminations."""

    def __init__(self, values: Values):
        self.values = values
        self.net = build(values, ports=False)
        self.g, self.c, self.gamma = self.net.matrices()
        self.core = np.array([self.net.index[p] for p in CORE_PORTS])
        self.ports = np.array([self.net.index[p] for p in SE_PORTS])
        self.sides = {port: [self.net.index[n] for n in nodes] for port, nodes in PORT_NODES.items()}

    def admittance(self, s: complex, y_core: np.ndarray, terms: Optional[Terminations]) -> np.ndarray:
        """The whole nodal matrix at one complex s with the core's Y (4 x 4) and the terminations
        (None leaves the port nodes open: for the port admittance)."""
        y = self.g + s * self.c + self.gamma / s
        y[self.core[:, None], self.core[None, :]] += y_core
        if terms is not None:
            for port, t in (("input", terms.input), ("output", terms.output)):
                yt = t.admittance(s)
                for i in self.sides[port]:
                    y[i, i] += yt
        return y

    def logdet(self, s: complex, freqs: np.ndarray, y_core: np.ndarray, terms: Terminations):
        return np.linalg.slogdet(self.admittance(s, spline_at_s(freqs, y_core, s), terms))

    def pole_order(self, terms: Terminations) -> int:
        """The order of det Y's pole at s = 0 with the terminations: the rank of the 1/s part, the
        coils' Gamma and an inductive termination's 1/L on its nodes."""
        gamma = self.gamma.copy()
        for port, t in (("input", terms.input), ("output", terms.output)):
            if t.kind == "l":
                for i in self.sides[port]:
                    gamma[i, i] += 1 / t.value
        return int(np.linalg.matrix_rank(gamma))


def modes(pn: PortNetwork, table: CoreTable, code: float, temp: float, terms: Terminations,
          starts: Sequence[float] = WIDE_STARTS, band: Tuple[float, float] = WIDE_BAND,
          start_qs: Sequence[float] = START_QS) -> List[Mode]:
    """Natural modes of the macro closed by terms, 0.1 to 40 GHz."""
    lo, hi = max(band[0], table.freqs[0]), min(band[1], table.freqs[-1])
    if not lo < hi:
        raise ModelError(f"the core table ({table.freqs[0] / 1e9:g} to {table.freqs[-1] / 1e9:g} GHz) "
                         f"does not cover the band {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz")
    y_core = table.at(code, temp)
    return newton_modes(lambda s: pn.logdet(s, table.freqs, y_core, terms), starts, (lo, hi),
                        pole_order=pn.pole_order(terms), start_qs=start_qs)


@dataclass(frozen=True)
class CaseMode:
    terms: Terminations
    mode: Mode


def survey(pn: PortNetwork, table: CoreTable, code: float, temp: float,
           cases: Sequence[Terminations]) -> List[CaseMode]:
    """The least damped mode of each termination case."""
    return [CaseMode(t, least_damped(modes(pn, table, code, temp, t))) for t in cases]


def worst_case(results: Sequence[CaseMode]) -> CaseMode:
    """The case whose least damped mode is closest to growing (largest sigma / w)."""
    if not results:
        raise ModelError("no termination case was surveyed")
    return max(results, key=lambda r: r.mode.sigma / r.mode.freq)


# -----------------------------------------------------------------------------------------------
# reflection: single-ended and mixed-mode S of the macro, Sdd11, Sdd22 and mu

def port_admittance(pn: PortNetwork, freqs: np.ndarray, y_core: np.ndarray) -> np.ndarray:
    """Y at the four port nodes (inp, inn, outp, outn), the rest of the network reduced out,
    shape (F, 4, 4)."""
    p = pn.ports
    inner = np.array([i for i in range(len(pn.net.nodes)) if i not in set(p)])
    out = np.zeros((len(freqs), 4, 4), complex)
    for k, f in enumerate(freqs):
        y = pn.admittance(2j * np.pi * f, y_core[k], None)
        ypp, ypi = y[np.ix_(p, p)], y[np.ix_(p, inner)]
        yip, yii = y[np.ix_(inner, p)], y[np.ix_(inner, inner)]
        out[k] = ypp - ypi @ np.linalg.solve(yii, yip)
    return out


def s_single_ended(y_ports: np.ndarray, z0: float = PORT_OHMS) -> np.ndarray:
    """S = (I - z0 Y)(I + z0 Y)^-1 at z0 on each port."""
    eye = np.eye(y_ports.shape[-1])
    return np.linalg.solve(eye + z0 * y_ports, eye - z0 * y_ports)      # the two factors commute


def mixed_mode(s_se: np.ndarray) -> np.ndarray:
    """Mixed-mode S (d1, d2, c1, c2) of a single-ended 4-port in the order inp, inn, outp, outn:
    100 ohm differential and 25 ohm common references at 50 ohm single-ended."""
    return MIXED @ s_se @ MIXED.T


def stability_mu(s2: np.ndarray) -> np.ndarray:
    """mu = (1 - |S11|^2) / (|S22 - conj(S11) D| + |S12 S21|), D = S11 S22 - S12 S21, of
    two-ports (..., 2, 2); mu > 1 is unconditional stability."""
    s11, s12, s21, s22 = s2[..., 0, 0], s2[..., 0, 1], s2[..., 1, 0], s2[..., 1, 1]
    d = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * d) + np.abs(s12 * s21))


@dataclass(frozen=True)
class Reflection:
    freqs: np.ndarray       # (F,) Hz
    s_mixed: np.ndarray     # (F, 4, 4) d1, d2, c1, c2

    @property
    def sdd(self) -> np.ndarray:
        return self.s_mixed[:, :2, :2]

    @property
    def sdd11(self) -> np.ndarray:
        return self.s_mixed[:, 0, 0]

    @property
    def sdd22(self) -> np.ndarray:
        return self.s_mixed[:, 1, 1]

    @property
    def mu(self) -> np.ndarray:
        return stability_mu(self.sdd)

    def largest(self, which: str) -> Tuple[float, float]:
        """(largest |Sdd11| or |Sdd22|, its frequency)."""
        mag = np.abs({"sdd11": self.sdd11, "sdd22": self.sdd22}[which])
        k = int(np.argmax(mag))
        return float(mag[k]), float(self.freqs[k])

    def least_mu(self) -> Tuple[float, float]:
        mu = self.mu
        k = int(np.argmin(mu))
        return float(mu[k]), float(self.freqs[k])


def reflection_of(s_mixed: np.ndarray, freqs: Sequence[float]) -> Reflection:
    freqs = np.asarray(freqs, dtype=float)
    if s_mixed.shape != (len(freqs), 4, 4) or not np.all(np.isfinite(s_mixed)):
        raise ModelError("the mixed-mode S does not match its frequencies or is not a number")
    return Reflection(freqs, s_mixed)


def reflection(pn: PortNetwork, table: CoreTable, code: float, temp: float) -> Reflection:
    """The macro's mixed-mode S from the model at one code, on the core table's frequencies."""
    y_ports = port_admittance(pn, table.freqs, table.at(code, temp))
    return reflection_of(mixed_mode(s_single_ended(y_ports)), table.freqs)


def passivity_margin(s: np.ndarray) -> np.ndarray:
    """The least eigenvalue of I - S^H S at each frequency: negative where the network gives out
    more power than it receives."""
    eye = np.eye(s.shape[-1])
    return np.linalg.eigvalsh(eye - np.conj(np.swapaxes(s, -1, -2)) @ s)[..., 0]


# -----------------------------------------------------------------------------------------------
# the boundary: one port reactive, a resistance at the other, and where every mode decays

BOUNDARY_OHMS = (2.0, 100e3)        # differential R at the other port: from the short's 1 ohm a side
BOUNDARY_PER_DECADE = 8             # log grid
BOUNDARY_RATIO = 1.01               # bisection stops when an edge's bracket is this narrow
BOUNDARY_STARTS = tuple(sorted(set(WIDE_STARTS) | {float(f) for f in np.arange(8e9, 26.1e9, 0.75e9)}))


def boundary_terms(port: str, reactive: Termination, r_diff: float) -> Terminations:
    """port closed by the reactive termination, the other port by r_diff differential (r_diff / 2
    from each side to ground)."""
    if port not in PORT_NODES:
        raise ModelError(f"unknown port {port!r}: input or output")
    other = "output" if port == "input" else "input"
    return Terminations(**{port: reactive, other: Termination("r", r_diff / 2)})


def boundary_cases() -> List[Tuple[str, Termination]]:
    """(reactive port, its termination): the terminations bench's kinds at each port."""
    return [(port, Termination(kind, value)) for port in ("input", "output") for kind, value in BENCH_KINDS]


@dataclass(frozen=True)
class Interval:
    """A range of R in which every mode decays; an end that is the search's own end is open: the
    range may go on beyond it."""
    lo: float
    hi: float
    lo_open: bool
    hi_open: bool


@dataclass(frozen=True)
class Boundary:
    intervals: Tuple[Interval, ...]                 # rising, disjoint; empty: none
    points: Tuple[Tuple[float, float], ...]         # every (R, margin) evaluated, rising in R
    freqs: Tuple[float, ...] = ()                   # the least damped mode's frequency at each point

    @property
    def lowest(self) -> Optional[float]:
        return self.intervals[0].lo if self.intervals else None

    @property
    def highest(self) -> Optional[float]:
        return self.intervals[-1].hi if self.intervals else None


def stable_ranges(margin: Callable[[float], float], lo: float = BOUNDARY_OHMS[0],
                  hi: float = BOUNDARY_OHMS[1], per_decade: int = BOUNDARY_PER_DECADE,
                  ratio: float = BOUNDARY_RATIO) -> Boundary:
    """The ranges of R from lo to hi in which margin(R) < 0 (every mode decays): margin on a log
    grid, then each change of sign bisected in log R until its bracket is narrower than ratio.  An
    interval's ends are the stable side of each bracket.  A change of sign and back between two grid
    points is not seen."""
    if not (0 < lo < hi and per_decade >= 1 and ratio > 1):
        raise ModelError(f"no search from {lo!r} to {hi!r} ohm")
    n = max(2, int(math.ceil(per_decade * math.log10(hi / lo))) + 1)
    seen = {}

    def at(r):
        if r not in seen:
            m = float(margin(r))
            if not math.isfinite(m):
                raise ModelError(f"the margin at {r:.6g} ohm is not a number")
            seen[r] = m
        return seen[r]

    grid = [float(r) for r in np.geomspace(lo, hi, n)]
    marks = [at(r) < 0 for r in grid]
    edges = []                                      # (stable side, unstable side) of each change
    for a, b, sa, sb in zip(grid, grid[1:], marks, marks[1:]):
        if sa == sb:
            continue
        good, bad = (a, b) if sa else (b, a)
        while max(good, bad) / min(good, bad) > ratio:
            mid = math.sqrt(good * bad)
            if at(mid) < 0:
                good = mid
            else:
                bad = mid
        edges.append((good, bad))

    intervals, start, k = [], ((grid[0], True) if marks[0] else None), 0
    for i in range(1, n):
        if marks[i] == marks[i - 1]:
            continue
        good = edges[k][0]
        k += 1
        if marks[i]:
            start = (good, False)
        else:
            intervals.append(Interval(start[0], good, start[1], False))
            start = None
    if start is not None:
        intervals.append(Interval(start[0], grid[-1], start[1], True))
    return Boundary(tuple(intervals), tuple(sorted(seen.items())))


def boundary(pn: PortNetwork, table: CoreTable, code: float, temp: float, port: str,
             reactive: Termination, starts: Sequence[float] = BOUNDARY_STARTS, **search) -> Boundary:
    """The ranges of differential R at the other port for which every mode of the macro, with
    port closed by reactive, decays: the margin is sigma / w of the least damped mode from 0.1 to
    40 GHz."""
    freqs = {}

    def margin(r):
        m = least_damped(modes(pn, table, code, temp, boundary_terms(port, reactive, r), starts=starts))
        freqs[r] = m.freq
        return m.sigma / (2 * math.pi * m.freq)
    b = stable_ranges(margin, **search)
    return Boundary(b.intervals, b.points, tuple(freqs[r] for r, _ in b.points))
