#-----------------------------------------------------------------------------------------------
# conftest.py             bench loader, hand-stamped nodal matrices
#-----------------------------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))


def load_bench(name):
    """benches/NAME.py as a fresh module, without running its main."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def hand_stamps(net):
    """The network's conductance and capacitance matrices stamped by hand, apart from the model's
    own code, and the stamp that adds more: (g, c, stamp(matrix, a, b, value))."""
    n = len(net.nodes)
    g, c = np.zeros((n, n)), np.zeros((n, n))

    def stamp(mat, a, b, val):
        ia, ib = net.index.get(a, -1), net.index.get(b, -1)
        if ia >= 0:
            mat[ia, ia] += val
        if ib >= 0:
            mat[ib, ib] += val
        if ia >= 0 and ib >= 0:
            mat[ia, ib] -= val
            mat[ib, ia] -= val
    for a, b, cap in net.caps:
        stamp(c, a, b, cap)
    for a, b, cond, _ in net.conductances:
        stamp(g, a, b, cond)
    return g, c, stamp
