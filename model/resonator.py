#-----------------------------------------------------------------------------------------------
# resonator.py            resonance equations of the coupled-inductor resonator
#-----------------------------------------------------------------------------------------------
from __future__ import annotations

import numpy as np

# After "Miniaturized on-chip resonators using coupled inductors, and bandpass filters built on
# them", Section II.B (even- and odd-mode admittances, resonances) and Section IV.C (the Cp-shifted
# resonance).  L1 is one line's inductance, M = k*L1 the mutual inductance (k < 0: inverting
# coupling), C1 the capacitance between the two lines at each end, C2 each open end to ground.

TWO_PI = 2.0 * np.pi


def mutual(l1, k):
    """M = k * L1."""
    return k * l1


def f1(l1, k, c1, c2):
    """Odd-mode resonance, the passband pole: f1 = 1 / (2 pi sqrt((L1 - M)(2 C1 + C2))), (9)."""
    return 1.0 / (TWO_PI * np.sqrt((l1 - mutual(l1, k)) * (2 * c1 + c2)))


def f2(l1, k, c2):
    """Even-mode resonance: f2 = 1 / (2 pi sqrt((L1 + M) C2)), (10)."""
    return 1.0 / (TWO_PI * np.sqrt((l1 + mutual(l1, k)) * c2))


def q_factor(c1, c2, cp):
    """Cp's shift of the passband pole: q = sqrt((4 C1 + C2 + Cp) / (2 C1 + Cp)), (28)."""
    return np.sqrt((4 * c1 + c2 + cp) / (2 * c1 + cp))


def f0_shifted(l1, k, c1, c2, cp):
    """f0' = f1 * q, the passband pole with Cp at the feeds, (27)."""
    return f1(l1, k, c1, c2) * q_factor(c1, c2, cp)


def y_even(f, l1, k, c2):
    """Even-mode input admittance, (7): j w C2 / (1 - w^2 (L1 + M) C2)."""
    w = TWO_PI * np.asarray(f, dtype=float)
    return 1j * w * c2 / (1 - w ** 2 * (l1 + mutual(l1, k)) * c2)


def y_odd(f, l1, k, c1, c2):
    """Odd-mode input admittance, (8): j w (2 C1 + C2) / (1 - w^2 (L1 - M)(2 C1 + C2)) + j 2 w C1."""
    w = TWO_PI * np.asarray(f, dtype=float)
    c = 2 * c1 + c2
    return 1j * w * c / (1 - w ** 2 * (l1 - mutual(l1, k)) * c) + 2j * w * c1


def s21_resonator(f, l1, k, c1, c2, z0=50.0):
    """S21 of the resonator placed directly between two ports of reference z0 (Section II.B):
    S21 = Y0 (Yodd - Yeven) / ((Y0 + Yodd)(Y0 + Yeven))."""
    y0 = 1.0 / z0
    ye, yo = y_even(f, l1, k, c2), y_odd(f, l1, k, c1, c2)
    return y0 * (yo - ye) / ((y0 + yo) * (y0 + ye))
