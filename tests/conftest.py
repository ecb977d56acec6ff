#-----------------------------------------------------------------------------------------------
# conftest.py             loads a bench script as a module
#-----------------------------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))


def load_bench(name):
    """benches/NAME.py as a fresh module, without running its main."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod
