#-----------------------------------------------------------------------------------------------
# predict.py              the model's predictions: S21, trim, noise, natural modes, yield
#-----------------------------------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable, Dict, List, Mapping, Optional, Sequence, Tuple

import numpy as np

from trim.procedure import CODES, Band, TrimError, TrimResult, band, trim

from .core import CoreTable, code_weights
from .network import Filter, Values
from .values import ModelError

GAIN_MIN, GAIN_MAX = -3.0, 1.0      # |S21| at centre after trim
MODE_BAND = (5e9, 35e9)             # natural modes are looked for with their frequency in here
MODE_STARTS = (8e9, 12e9, 14e9, 16e9, 18e9, 22e9, 28e9)
TOLERANCE = 1e-6                    # Newton's last step over |s|
ITERATIONS = 60


def db(x) -> np.ndarray:
    return 20 * np.log10(np.maximum(np.abs(x), 1e-30))


def agreement_db(model_db: float, transistors_db: float) -> float:
    """The model's error: the absolute difference of two |S21| values in dB."""
    return abs(model_db - transistors_db)


def bands(filt: Filter, table: CoreTable, temp: float, codes: Sequence[int] = CODES) -> Dict[int, Optional[Band]]:
    """Each code's band figures from the model's |S21|."""
    out = {}
    for c in codes:
        s21 = filt.s21(table.at(c, temp))
        out[c] = band(list(filt.freqs), list(db(s21)))
    return out


def model_trim(b: Mapping[int, Optional[Band]]) -> TrimResult:
    """The production trim procedure (trim/procedure.py) on the model's own prediction."""
    return trim((c, (x.gain_db if x is not None else None)) for c, x in b.items())


# -----------------------------------------------------------------------------------------------
# natural modes: zeros of det Y(s) of the whole network with the core in

def _slope(freqs: np.ndarray, y: np.ndarray, i: int) -> np.ndarray:
    """dY/df at grid point i from three neighbouring points, exact for a quadratic on any spacing;
    one-sided at the ends.  On an even grid it is (p[i+1] - p[i-1]) / 2h, Catmull-Rom's slope."""
    n = len(freqs)
    if n < 3:
        return (y[1] - y[0]) / (freqs[1] - freqs[0])
    j = min(max(i, 1), n - 2)
    h0, h1 = freqs[j] - freqs[j - 1], freqs[j + 1] - freqs[j]
    pm, p0, pp = y[j - 1], y[j], y[j + 1]
    if i == j:
        return (h0 ** 2 * pp + (h1 ** 2 - h0 ** 2) * p0 - h1 ** 2 * pm) / (h0 * h1 * (h0 + h1))
    if i < j:
        return (-(2 * h0 + h1) / (h0 * (h0 + h1)) * pm + (h0 + h1) / (h0 * h1) * p0
                - h0 / (h1 * (h0 + h1)) * pp)
    return (h1 / (h0 * (h0 + h1)) * pm - (h0 + h1) / (h0 * h1) * p0
            + (2 * h1 + h0) / (h1 * (h0 + h1)) * pp)


def spline_at_s(freqs: np.ndarray, y: np.ndarray, s: complex) -> np.ndarray:
    """A table Y(f) (F, ...) taken off the j w axis to first order: Y(s) = Y(j w) + sigma dY/ds,
    dY/ds = -j dY/dw (the core is analytic near the axis).  Y(j w) and dY/dw come from one cubic
    Hermite piece between the two nearest points, with the slopes of _slope, so that Newton's
    method meets no kink at the grid points; the grid may be uneven."""
    f = s.imag / (2 * np.pi)
    fr = freqs
    if not fr[0] * (1 - 1e-12) <= f <= fr[-1] * (1 + 1e-12):
        raise ModelError(f"a mode at {f / 1e9:.2f} GHz lies outside the core table")
    i = min(max(int(np.searchsorted(fr, f)) - 1, 0), len(fr) - 2)
    h = fr[i + 1] - fr[i]
    u = (f - fr[i]) / h
    p0, p1 = y[i], y[i + 1]
    m0, m1 = h * _slope(fr, y, i), h * _slope(fr, y, i + 1)
    y_f = ((2 * u ** 3 - 3 * u ** 2 + 1) * p0 + (u ** 3 - 2 * u ** 2 + u) * m0
           + (-2 * u ** 3 + 3 * u ** 2) * p1 + (u ** 3 - u ** 2) * m1)
    dy_du = ((6 * u ** 2 - 6 * u) * (p0 - p1) + (3 * u ** 2 - 4 * u + 1) * m0
             + (3 * u ** 2 - 2 * u) * m1)
    slope = dy_du / (2 * np.pi * h)                                         # dY/dw
    return y_f + s.real * (-1j) * slope


def core_at_s(table: CoreTable, code: float, temp: float, s: complex) -> np.ndarray:
    """The core's Y at complex s = sigma + j w, from its table at one code and temperature."""
    return spline_at_s(table.freqs, table.at(code, temp), s)


def _logdet(filt: Filter, freqs: np.ndarray, y_core: np.ndarray, s: complex) -> Tuple[complex, float]:
    y = filt.g + s * filt.c + filt.gamma / s
    c = np.array(filt.core)
    y[c[:, None], c[None, :]] += spline_at_s(freqs, y_core, s)
    sign, logabs = np.linalg.slogdet(y)
    return sign, logabs


@dataclass(frozen=True)
class Mode:
    freq: float         # Hz, the imaginary part over 2 pi
    sigma: float        # 1/s, the real part: negative decays
    q: float            # loaded Q, |s| / (-2 sigma); negative grows

    @property
    def decays(self) -> bool:
        return self.sigma < 0


def newton_modes(logdet: Callable[[complex], Tuple[complex, float]], starts: Sequence[float],
                 band: Tuple[float, float], pole_order: int = 0, start_qs: Sequence[float] = (20.0,),
                 iterations: int = ITERATIONS) -> List[Mode]:
    """Zeros of det Y(s) near the j w axis with their frequency in band, by Newton's method from
    each start frequency; logdet gives numpy's slogdet of Y(s).  det Y has a pole of pole_order at
    s = 0 (one order for each independent inductive branch), which is taken out:
    D(s) = s^pole_order det Y(s).  The step -D / D' takes D' from D(s + h) and D(s - h) relative to
    D(s).  Each start frequency is tried at each loaded Q of start_qs (a negative Q starts in the
    right half-plane).  Distinct modes only; a start that does not converge adds none."""
    def log_d(s):
        sign, logabs = logdet(s)
        return np.log(sign) + logabs + pole_order * np.log(s)

    found: List[complex] = []
    h = 2 * np.pi * 1e6
    for f0, q0 in ((f, q) for f in starts for q in start_qs):
        s = complex(-2 * np.pi * f0 / (2 * q0), 2 * np.pi * f0)
        ok = False
        for _ in range(iterations):
            try:
                d0 = log_d(s)
                ratio = np.exp(log_d(s + h) - d0) - np.exp(log_d(s - h) - d0)     # 2 h D' / D
            except ModelError:
                break
            if ratio == 0 or not np.isfinite(ratio):
                break
            step = -2 * h / ratio
            s = s + step
            if abs(step) < TOLERANCE * abs(s):
                ok = True
                break
        f = s.imag / (2 * np.pi)
        if ok and band[0] <= f <= band[1]:
            if all(abs(s - x) > 2 * np.pi * 20e6 for x in found):
                found.append(s)
    out = [Mode(freq=s.imag / (2 * np.pi), sigma=s.real,
                q=(abs(s) / (-2 * s.real) if s.real != 0 else math.inf)) for s in found]
    return sorted(out, key=lambda m: m.freq)


def modes(filt: Filter, table: CoreTable, code: float, temp: float,
          starts: Sequence[float] = MODE_STARTS, iterations: int = ITERATIONS) -> List[Mode]:
    """Natural modes of the filter between 100-ohm ports near the j w axis in MODE_BAND."""
    y_core = table.at(code, temp)
    return newton_modes(lambda s: _logdet(filt, table.freqs, y_core, s), starts, MODE_BAND,
                        pole_order=filt.pole_order, iterations=iterations)


def least_damped(ms: Sequence[Mode]) -> Mode:
    """The mode closest to growing: the largest sigma / w."""
    if not ms:
        raise ModelError("no natural mode found in the band")
    return max(ms, key=lambda m: m.sigma / m.freq)


# -----------------------------------------------------------------------------------------------
# yield: model samples drawn with the spread of the mismatch block runs

@dataclass(frozen=True)
class Spread:
    """Mismatch block runs at one corner, as each run's deviation from the runs' mean: of the core's
    admittance (on the runs' own grid of codes and frequencies) and of the kit devices.  A model
    sample is the nominal table plus a draw from the Gaussian with the runs' covariance,
    D^T z / sqrt(N - 1), z ~ N(0, I): the draw keeps every correlation that the runs show, across
    codes, frequencies, ports and devices."""
    codes: np.ndarray                  # (K,) the runs' codes
    freqs: np.ndarray                  # (F,) and frequencies
    dy: np.ndarray                     # (N, K, F, 4, 4)
    dkit: np.ndarray                   # (N, D) in the order of kit_names
    kit_names: Tuple[str, ...]

    @staticmethod
    def of(tables: Sequence[CoreTable], kits: Sequence[Mapping[str, float]]) -> "Spread":
        if len(tables) < 3 or len(tables) != len(kits):
            raise ModelError("the spread needs at least three mismatch runs, each with its kit values")
        t0 = tables[0]
        for t in tables[1:]:
            if not (np.array_equal(t.codes, t0.codes) and np.array_equal(t.freqs, t0.freqs)
                    and np.array_equal(t.temps, t0.temps)):
                raise ModelError("the mismatch runs' tables differ in their grids")
        if len(t0.temps) != 1:
            raise ModelError("the mismatch runs must be at one temperature")
        ys = np.stack([t.y[0] for t in tables])
        names = tuple(sorted(kits[0]))
        if any(tuple(sorted(k)) != names for k in kits):
            raise ModelError("the mismatch runs measured different kit devices")
        ks = np.array([[k[n] for n in names] for k in kits])
        return Spread(t0.codes, t0.freqs, ys - ys.mean(0), ks - ks.mean(0), names)

    def on(self, base: CoreTable) -> np.ndarray:
        """Each run's deviation on the base table's codes and frequencies, (N, Kb, Fb, 4, 4):
        cubic in code as the table itself, linear in frequency, held at the runs' end frequencies."""
        wc = np.zeros((len(base.codes), len(self.codes)))
        for i, c in enumerate(base.codes):
            for j, w in code_weights(self.codes, float(c)):
                wc[i, j] += w
        eye = np.eye(len(self.freqs))
        wf = np.stack([np.interp(base.freqs, self.freqs, eye[j]) for j in range(len(self.freqs))], 1)
        return np.einsum("ik,fg,nkgab->nifab", wc, wf, self.dy)

    def draw(self, rng: np.random.Generator, base: CoreTable, dy_base: np.ndarray,
             kit: Mapping[str, float]) -> Tuple[CoreTable, Dict[str, float]]:
        """One sample: the base table (one temperature) and kit values plus one correlated draw."""
        n = len(self.dy)
        z = rng.standard_normal(n) / math.sqrt(n - 1)
        y = base.y[0] + np.tensordot(z, dy_base, 1)
        drawn = dict(kit)
        for i, name in enumerate(self.kit_names):
            drawn[name] = kit[name] + float(z @ self.dkit[:, i])
        return CoreTable(base.temps, base.codes, base.freqs, y[None], base.noise), drawn


@dataclass(frozen=True)
class SampleResult:
    passed: bool
    code: Optional[int]
    gain_db: Optional[float]
    mode_q: Optional[float]
    reason: str


def judge_sample(values: Values, table: CoreTable, temp: float, freqs: Sequence[float]) -> SampleResult:
    """One sample: the model's trim, then |S21| at centre (row 2) and a decaying ring at the trimmed
    code plus two, capped at 31 (row 5's kick)."""
    filt = Filter(values, freqs)
    b = bands(filt, table, temp)
    try:
        r = model_trim(b)
    except TrimError as e:
        return SampleResult(False, None, None, None, f"trim failed: {e}")
    g = b[r.code].gain_db
    kick_code = min(r.code + 2, 31)
    try:
        m = least_damped(modes(filt, table, kick_code, temp))
    except ModelError as e:
        return SampleResult(False, r.code, g, None, f"no mode at code {kick_code}: {e}")
    ok_gain = GAIN_MIN <= g <= GAIN_MAX
    reason = "" if ok_gain and m.decays else \
        ("gain %.2f dB outside -3 to +1 dB" % g if not ok_gain else f"ring grows at code {kick_code}")
    return SampleResult(ok_gain and m.decays, r.code, g, m.q, reason)


def model_yield(values: Values, base: CoreTable, spread: Spread, samples: int = 1000,
                seed: int = 1) -> Tuple[float, List[SampleResult]]:
    """Share of model samples, in %, that meet rows 2 and 5 after the model's own trim.  base is
    the nominal core table at the corner's temperature (one temperature)."""
    if len(base.temps) != 1:
        raise ModelError("the yield's base table must be at one temperature")
    rng = np.random.default_rng(seed)
    dy_base = spread.on(base)
    results = []
    for _ in range(samples):
        table, kit = spread.draw(rng, base, dy_base, values.kit)
        results.append(judge_sample(values.with_kit(kit), table, float(base.temps[0]), base.freqs))
    return 100.0 * sum(r.passed for r in results) / samples, results
