#-----------------------------------------------------------------------------------------------
# core.py                 the core's admittance and noise against frequency, code and temperature
#-----------------------------------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path
from typing import List, Sequence, Tuple

import numpy as np

from .values import ModelError

# The core (DAC and both pairs, with the bias that feeds it) enters the model as its 4 x 4
# small-signal admittance matrix Y(f, code, T) at the ports x1p x1n x2p x2n, and as the 2 x 2
# cross-spectral matrix N of the two differential Norton currents jA (across x1p/x1n) and jB (across
# x2p/x2n), N = E[j j^H], both taken from AC and .noise block runs of the core.  The bridges between
# x1 and x2 make jA and jB strongly correlated, so that N is not diagonal.  Between the codes and
# temperatures of the runs the table is interpolated: cubic in code (the tail current, and with it
# the pair's conductance, is nearly linear in code), linear in temperature.
#
# The runs give the open-circuit noise of vA = v(x1p, x1n), vB = v(x2p, x2n), vA + vB and
# vA + j b vB, with b = w Cq Rq from a noiseless controlled network in the bench's deck:
#
#   Sv_AA = S(vA),  Sv_BB = S(vB),  Re Sv_AB = (S(vA + vB) - Sv_AA - Sv_BB) / 2,
#   Im Sv_AB = (S(vA + j b vB) - Sv_AA - b^2 Sv_BB) / (2 b),            Sv_AB = E[vA vB*]
#
# and with the pairs' differential impedance Zd = E^T Z E (2 x 2, E the columns (1 -1 0 0) and
# (0 0 1 -1)), vd = Zd j, so N = Zd^-1 Sv Zd^-H.  For a core symmetric in p and n this is exact: the
# common-mode noise currents give no differential voltage, and the network's output sees none.

PORTS = ("x1p", "x1n", "x2p", "x2n")
HEADER = ("# tsura core table: temp_c code freq_hz, Y (row-major, re im, S), "
          "Norton noise AA BB, AB re im (A^2/Hz)")
OLD_HEADER = "# tsura core table: temp_c code freq_hz, Y (row-major, re im, S), noise A and B (A^2/Hz)"
COLUMNS = 3 + 32 + 4
OLD_COLUMNS = 3 + 32 + 2            # the pairs' noise alone, without the cross-spectrum
PAIRS = np.array([[1, 0], [-1, 0], [0, 1], [0, -1]], dtype=float)     # E: ports to pairs
QUAD_FARADS = 1e-12                 # the quadrature network's Cq and Rq: b = 1 at 15 GHz
QUAD_OHMS = 1 / (2 * math.pi * 15e9 * QUAD_FARADS)
PSD_SLACK = 1e-6                    # |N_AB|^2 may exceed N_AA N_BB by this share (rounding)


@dataclass(frozen=True)
class CoreTable:
    temps: np.ndarray       # (T,) C, rising
    codes: np.ndarray       # (K,) rising
    freqs: np.ndarray       # (F,) Hz, rising
    y: np.ndarray           # (T, K, F, 4, 4) complex, S
    noise: np.ndarray       # (T, K, F, 2, 2) complex, A^2/Hz: N = E[j j^H] of the Norton currents jA, jB

    def __post_init__(self):
        t, k, f = len(self.temps), len(self.codes), len(self.freqs)
        if self.y.shape != (t, k, f, 4, 4) or self.noise.shape != (t, k, f, 2, 2):
            raise ModelError("core table: the arrays do not match the grid")
        for name, axis in (("temperatures", self.temps), ("codes", self.codes), ("frequencies", self.freqs)):
            if np.any(np.diff(axis) <= 0):
                raise ModelError(f"core table: the {name} do not rise")
        if k < 2 or f < 2:
            raise ModelError("core table: needs at least two codes and two frequencies")
        if not (np.all(np.isfinite(self.y)) and np.all(np.isfinite(self.noise))):
            raise ModelError("core table: a value is not a finite number")
        n = self.noise
        aa, bb, ab = n[..., 0, 0], n[..., 1, 1], n[..., 0, 1]
        if np.any(aa.imag != 0) or np.any(bb.imag != 0) or np.any(n[..., 1, 0] != np.conj(ab)):
            raise ModelError("core table: a noise matrix is not Hermitian")
        if np.any(aa.real < 0) or np.any(bb.real < 0):
            raise ModelError("core table: a noise density is negative")
        if np.any(np.abs(ab) ** 2 > aa.real * bb.real * (1 + PSD_SLACK)):
            raise ModelError("core table: a noise cross-spectrum exceeds its two densities")

    # -------------------------------------------------------------------------------------------
    def _temp_weights(self, temp: float):
        t = self.temps
        if len(t) == 1:
            if not math.isclose(temp, t[0], abs_tol=1e-9):
                raise ModelError(f"core table holds {t[0]:g} C only, not {temp:g} C")
            return [(0, 1.0)]
        if not t[0] - 1e-9 <= temp <= t[-1] + 1e-9:
            raise ModelError(f"{temp:g} C is outside the core table's {t[0]:g} to {t[-1]:g} C")
        i = int(np.clip(np.searchsorted(t, temp) - 1, 0, len(t) - 2))
        w = (temp - t[i]) / (t[i + 1] - t[i])
        return [(i, 1.0 - w), (i + 1, w)]

    def _code_weights(self, code: float):
        return code_weights(self.codes, code)

    def _mix(self, arr: np.ndarray, code: float, temp: float) -> np.ndarray:
        out = 0
        for ti, tw in self._temp_weights(temp):
            for ci, cw in self._code_weights(code):
                out = out + tw * cw * arr[ti, ci]
        return out

    def at(self, code: float, temp: float) -> np.ndarray:
        """Y at one code and temperature, shape (F, 4, 4)."""
        return self._mix(self.y, code, temp)

    def noise_at(self, code: float, temp: float) -> np.ndarray:
        """N of the pairs' Norton currents, shape (F, 2, 2).  The cubic in code can overshoot,
        so the mix is taken back to the nearest positive semidefinite matrix (negative
        eigenvalues set to zero)."""
        n = self._mix(self.noise, code, temp)
        lam, vec = np.linalg.eigh((n + np.conj(np.swapaxes(n, -1, -2))) / 2)
        return np.einsum("...ik,...k,...jk->...ij", vec, np.maximum(lam, 0.0), np.conj(vec))

    def restricted(self, freqs: Sequence[float]) -> "CoreTable":
        """The table on some of its own frequencies (the trim's grid out of the wide one)."""
        freqs = np.asarray(freqs, dtype=float)
        i = np.clip(np.searchsorted(self.freqs, freqs), 0, len(self.freqs) - 1)
        j = np.clip(i - 1, 0, len(self.freqs) - 1)
        pick = np.where(np.abs(self.freqs[j] - freqs) < np.abs(self.freqs[i] - freqs), j, i)
        off = ~np.isclose(self.freqs[pick], freqs, rtol=1e-9, atol=0)
        if np.any(off):
            raise ModelError(f"core table: {freqs[off][0] / 1e9:g} GHz is not on its grid")
        return CoreTable(self.temps, self.codes, self.freqs[pick], self.y[:, :, pick],
                         self.noise[:, :, pick])

    def at_temp(self, temp: float) -> "CoreTable":
        """The table at one temperature (linear between the table's temperatures)."""
        y = sum(w * self.y[i] for i, w in self._temp_weights(temp))
        n = sum(w * self.noise[i] for i, w in self._temp_weights(temp))
        return CoreTable(np.array([float(temp)]), self.codes, self.freqs, y[None], n[None])


def code_weights(codes: Sequence[float], code: float) -> List[Tuple[int, float]]:
    """Cubic (Catmull-Rom) weights of a code over the table's codes; linear in the end intervals."""
    c = np.asarray(codes, dtype=float)
    if not c[0] - 1e-9 <= code <= c[-1] + 1e-9:
        raise ModelError(f"code {code:g} is outside the core table's {c[0]:g} to {c[-1]:g}")
    i = int(np.clip(np.searchsorted(c, code) - 1, 0, len(c) - 2))
    h = c[i + 1] - c[i]
    u = (code - c[i]) / h
    if i == 0 or i == len(c) - 2:
        return [(i, 1 - u), (i + 1, u)]
    # Hermite with slopes from neighbours (non-uniform grid)
    m0 = [(i - 1, -h / (c[i + 1] - c[i - 1])), (i + 1, h / (c[i + 1] - c[i - 1]))]
    m1 = [(i, -h / (c[i + 2] - c[i])), (i + 2, h / (c[i + 2] - c[i]))]
    h00, h10 = 2 * u ** 3 - 3 * u ** 2 + 1, u ** 3 - 2 * u ** 2 + u
    h01, h11 = -2 * u ** 3 + 3 * u ** 2, u ** 3 - u ** 2
    out = {i: h00, i + 1: h01}
    for j, w in m0:
        out[j] = out.get(j, 0.0) + h10 * w
    for j, w in m1:
        out[j] = out.get(j, 0.0) + h11 * w
    return list(out.items())


def pair_impedance(z: np.ndarray) -> np.ndarray:
    """Zd = E^T Z E, (..., 2, 2): the pairs' differential voltages from differential currents j
    (+j into the p port, -j into the n port)."""
    return np.einsum("ia,...ij,jb->...ab", PAIRS, z, PAIRS)


def quadrature_gain(freqs: Sequence[float]) -> np.ndarray:
    """b = w Cq Rq: the deck's vA + j b vB has vB through Cq into a transresistance Rq."""
    return 2 * math.pi * np.asarray(freqs, dtype=float) * QUAD_FARADS * QUAD_OHMS


def cross_spectrum(s_a, s_b, s_sum, s_quad, b) -> np.ndarray:
    """The open-circuit voltage matrix Sv = E[v v^H] of (vA, vB), (F, 2, 2), from the densities
    (V^2/Hz) of vA, vB, vA + vB and vA + j b vB."""
    s_a, s_b, s_sum, s_quad, b = (np.asarray(x, dtype=float) for x in (s_a, s_b, s_sum, s_quad, b))
    ab = (s_sum - s_a - s_b) / 2 + 1j * (s_quad - s_a - b ** 2 * s_b) / (2 * b)
    return np.stack([np.stack([s_a + 0j, ab], -1), np.stack([np.conj(ab), s_b + 0j], -1)], -2)


def norton(z: np.ndarray, sv: np.ndarray) -> np.ndarray:
    """N = Zd^-1 Sv Zd^-H, (F, 2, 2), from the core's impedance matrix Z (F, 4, 4) and Sv."""
    zi = np.linalg.inv(pair_impedance(z))
    n = zi @ sv @ np.conj(np.swapaxes(zi, -1, -2))
    n = (n + np.conj(np.swapaxes(n, -1, -2))) / 2                  # Hermitian to the last bit
    n[..., 0, 0] = n[..., 0, 0].real
    n[..., 1, 1] = n[..., 1, 1].real
    return n


def differential(y: np.ndarray) -> np.ndarray:
    """Each pair's differential admittance, (..., 2): Yd = (Y11 - Y12 - Y21 + Y22) / 4 for a
    differential voltage vp - vn and current (ip - in) / 2."""
    a = (y[..., 0, 0] - y[..., 0, 1] - y[..., 1, 0] + y[..., 1, 1]) / 4
    b = (y[..., 2, 2] - y[..., 2, 3] - y[..., 3, 2] + y[..., 3, 3]) / 4
    return np.stack([a, b], -1)


# -----------------------------------------------------------------------------------------------
# text files: one line a (temperature, code, frequency)

def save(table: CoreTable, path: Path, comment: str = "") -> None:
    lines = [HEADER]
    if comment:
        lines += [f"# {c}" for c in comment.splitlines()]
    for ti, t in enumerate(table.temps):
        for ci, c in enumerate(table.codes):
            for fi, f in enumerate(table.freqs):
                y = table.y[ti, ci, fi].ravel()
                vals = [f"{t:g}", f"{int(c)}", f"{f:.9e}"]
                vals += [f"{x:.8e}" for z in y for x in (z.real, z.imag)]
                n = table.noise[ti, ci, fi]
                vals += [f"{x:.8e}" for x in (n[0, 0].real, n[1, 1].real, n[0, 1].real, n[0, 1].imag)]
                lines.append(" ".join(vals))
    Path(path).write_text("\n".join(lines) + "\n")


def load(path: Path) -> CoreTable:
    """A core table from its text file; a missing, garbled or incomplete file fails with a message."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"core table {path} does not exist")
    text = path.read_text().splitlines()
    first = text[0].strip() if text else ""
    if first == OLD_HEADER:
        raise ModelError(f"{path.name} is a core table of the old format, without the noise "
                         "cross-spectrum: rerun the core's block runs")
    if first != HEADER:
        raise ModelError(f"{path.name} does not start with the core table's header")
    rows: List[List[float]] = []
    for n, line in enumerate(text, 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split()
        if len(parts) == OLD_COLUMNS:
            raise ModelError(f"{path.name} line {n}: {OLD_COLUMNS} columns, the old format without "
                             f"the noise cross-spectrum, not {COLUMNS}")
        if len(parts) != COLUMNS:
            raise ModelError(f"{path.name} line {n}: {len(parts)} columns, not {COLUMNS}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError:
            raise ModelError(f"{path.name} line {n}: not a number in {line.strip()[:60]!r}") from None
    if not rows:
        raise ModelError(f"{path.name} holds no data")
    data = np.array(rows)
    temps, codes, freqs = (np.unique(data[:, i]) for i in range(3))
    if np.any(codes != np.round(codes)):
        raise ModelError(f"{path.name}: a code is not a whole number")
    shape = (len(temps), len(codes), len(freqs))
    if len(data) != np.prod(shape):
        raise ModelError(f"{path.name}: {len(data)} lines for {shape[0]} temperatures x {shape[1]} "
                         f"codes x {shape[2]} frequencies: the grid is not whole")
    order = np.lexsort((data[:, 2], data[:, 1], data[:, 0]))
    data = data[order]
    key = np.stack(np.meshgrid(temps, codes, freqs, indexing="ij"), -1).reshape(-1, 3)
    if not np.array_equal(data[:, :3], key):
        raise ModelError(f"{path.name}: the grid is not whole (a point is doubled or missing)")
    y = (data[:, 3:35:2] + 1j * data[:, 4:35:2]).reshape(*shape, 4, 4)
    aa, bb, ab = data[:, 35] + 0j, data[:, 36] + 0j, data[:, 37] + 1j * data[:, 38]
    noise = np.stack([np.stack([aa, ab], -1), np.stack([np.conj(ab), bb], -1)], -2).reshape(*shape, 2, 2)
    return CoreTable(temps, codes.astype(int), freqs, y, noise)
