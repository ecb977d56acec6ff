#-----------------------------------------------------------------------------------------------
# nodal.py                nodal admittance matrix of a linear RLC network
#-----------------------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Dict, List, Sequence, Tuple

import numpy as np

from .values import ModelError

# Y(s) v = i, node "0" the reference.  Coupled inductors enter as their branch admittance
# (s L)^-1, L the inductance matrix with M_ij = k_ij sqrt(L_i L_j), mapped onto the nodes.

GROUND = "0"
BOLTZMANN = 1.380649e-23


@dataclass
class Network:
    nodes: List[str] = field(default_factory=list)
    index: Dict[str, int] = field(default_factory=dict)
    caps: List[Tuple[str, str, float]] = field(default_factory=list)
    conductances: List[Tuple[str, str, float, bool]] = field(default_factory=list)  # noisy?
    coils: List[Tuple[str, str, float]] = field(default_factory=list)
    couplings: List[Tuple[int, int, float]] = field(default_factory=list)

    def node(self, name: str) -> int:
        """Index of a node; -1 for the reference."""
        if name == GROUND:
            return -1
        if name not in self.index:
            self.index[name] = len(self.nodes)
            self.nodes.append(name)
        return self.index[name]

    def capacitor(self, a: str, b: str, c: float) -> None:
        if not c >= 0:
            raise ModelError(f"capacitor {a}-{b}: {c!r} F")
        self.node(a), self.node(b)
        self.caps.append((a, b, c))

    def resistor(self, a: str, b: str, r: float, noisy: bool = True) -> None:
        if not r > 0:
            raise ModelError(f"resistor {a}-{b}: {r!r} ohm")
        self.node(a), self.node(b)
        self.conductances.append((a, b, 1.0 / r, noisy))

    def coil(self, a: str, b: str, l: float) -> int:
        """An inductor from a to b; returns its index for couple()."""
        if not l > 0:
            raise ModelError(f"inductor {a}-{b}: {l!r} H")
        self.node(a), self.node(b)
        self.coils.append((a, b, l))
        return len(self.coils) - 1

    def couple(self, i: int, j: int, k: float) -> None:
        if not -1 < k < 1:
            raise ModelError(f"coupling {k!r} is outside -1 to 1")
        self.couplings.append((i, j, k))

    # -------------------------------------------------------------------------------------------
    def _stamp(self, y: np.ndarray, a: str, b: str, val: np.ndarray) -> None:
        """Add an admittance val (one value per s) between nodes a and b."""
        ia, ib = self.index.get(a, -1), self.index.get(b, -1)
        if ia >= 0:
            y[:, ia, ia] += val
        if ib >= 0:
            y[:, ib, ib] += val
        if ia >= 0 and ib >= 0:
            y[:, ia, ib] -= val
            y[:, ib, ia] -= val

    def matrices(self) -> Tuple[np.ndarray, np.ndarray, np.ndarray]:
        """G, C and Gamma (n x n, real) with Y(s) = G + s C + Gamma / s."""
        n = len(self.nodes)
        g, c = np.zeros((1, n, n)), np.zeros((1, n, n))
        for a, b, cap in self.caps:
            self._stamp(c, a, b, np.array([cap]))
        for a, b, cond, _ in self.conductances:
            self._stamp(g, a, b, np.array([cond]))
        gamma = np.zeros((n, n))
        if self.coils:
            m = len(self.coils)
            lm = np.diag([l for _, _, l in self.coils]).astype(float)
            for i, j, k in self.couplings:
                lm[i, j] = lm[j, i] = k * np.sqrt(lm[i, i] * lm[j, j])
            inc = np.zeros((n, m))                          # node-branch incidence
            for col, (a, b, _) in enumerate(self.coils):
                if self.index.get(a, -1) >= 0:
                    inc[self.index[a], col] += 1
                if self.index.get(b, -1) >= 0:
                    inc[self.index[b], col] -= 1
            gamma = inc @ np.linalg.inv(lm) @ inc.T         # inverse inductance matrix on the nodes
        return g[0], c[0], gamma

    def pole_order(self) -> int:
        """The order of det Y's pole at s = 0: the rank of Gamma (independent inductive branches)."""
        gamma = self.matrices()[2]
        return int(np.linalg.matrix_rank(gamma)) if np.any(gamma) else 0

    def admittance(self, s: Sequence[complex]) -> np.ndarray:
        """Y(s), shape (len(s), n, n)."""
        s = np.atleast_1d(np.asarray(s, dtype=complex))
        g, c, gamma = self.matrices()
        return g[None] + s[:, None, None] * c[None] + gamma[None] / s[:, None, None]

    def vector(self, pairs: Sequence[Tuple[str, float]]) -> np.ndarray:
        """A node vector with the given weights (for injections and output selections)."""
        v = np.zeros(len(self.nodes))
        for name, w in pairs:
            if name not in self.index:
                raise ModelError(f"no node {name}")
            v[self.index[name]] += w
        return v

    def thermal_sources(self, temp_c: float) -> List[Tuple[str, str, float]]:
        """Current-noise sources of the noisy resistors: (a, b, 4kT G in A^2/Hz)."""
        kt4 = 4 * BOLTZMANN * (temp_c + 273.15)
        return [(a, b, kt4 * g) for a, b, g, noisy in self.conductances if noisy]
