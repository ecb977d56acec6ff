#-----------------------------------------------------------------------------------------------
# test_datasheet_tables.py  the datasheet's table on a small canned run
#-----------------------------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet_tables", ROOT / "doc" / "datasheet_tables.py")
dt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dt)


def canned(tmp_path, drop=None):
    """A spec folder where every figure of the table's rows is printed once a corner."""
    folder = tmp_path / "spec"
    folder.mkdir()
    rows = ["row,where,value,unit,netlist"]
    for i, corner in enumerate(dt.CORNERS):
        rows.append(f"power,{corner},{0.6 + i / 100},mW,schematic")
        rows.append(f"reference_starts,{corner},1,,schematic")
    (folder / "values.csv").write_text("\n".join(rows) + "\n")
    benches = {}
    for _, _, bench, fig, _, _, _, _ in dt.ROWS:
        if bench not in ("power", "startup"):
            benches.setdefault(bench, []).append(fig)
    for bench, figs in benches.items():
        for i, corner in enumerate(dt.CORNERS):
            d = folder / bench / corner
            d.mkdir(parents=True)
            lines = [f"{f} = {10 + i}" for f in figs if (bench, f) != drop]
            (d / "command.log").write_text("some log line\n" + "\n".join(lines) + "\n")
    d = folder / "kick" / "ss_cold_sample_1"
    d.mkdir()
    (d / "command.log").write_text("s21_db = 3\ncode = 40\n")
    return folder


def test_min_typ_max(tmp_path):
    text = dt.table(canned(tmp_path))
    line = next(ln for ln in text.splitlines() if ln.startswith("| Centre frequency"))
    cells = [c.strip() for c in re.split(r"(?<!\\)\|", line)[1:-1]]
    assert cells[2:5] == ["10.00", "10.00", "14.00"]          # min, typ (tt), max
    line = next(ln for ln in text.splitlines() if ln.startswith("| \\|S21\\| at f0 |"))
    cells = [c.strip() for c in re.split(r"(?<!\\)\|", line)[1:-1]]
    assert cells[2:5] == ["3.00", "10.00", "14.00"] and "1 samples" in cells[6]


def test_a_missing_figure_fails(tmp_path):
    with pytest.raises(dt.TableError, match="printed fbw_pct"):
        dt.table(canned(tmp_path, drop=("trim", "fbw_pct")))


def test_markers(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text("# sheet\n" + dt.BEGIN + "\nSTALE TABLE\n" + dt.END + "\nrest\n")
    folder = canned(tmp_path)
    import sys
    argv = sys.argv
    sys.argv = ["x", "--spec", str(folder), "--run", "a canned run", "--datasheet", str(sheet)]
    try:
        dt.main()
    finally:
        sys.argv = argv
    text = sheet.read_text()
    assert "STALE TABLE" not in text and "Source run: a canned run." in text and text.endswith("rest\n")
