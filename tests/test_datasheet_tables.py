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


def row_cells(text, start):
    line = next(ln for ln in text.splitlines() if ln.startswith(start))
    return [c.strip() for c in re.split(r"(?<!\\)\|", line)[1:-1]]


def test_rows_of_the_ports_terminations_and_trim_once(tmp_path):
    text = dt.table(canned(tmp_path))
    cells = row_cells(text, "| Largest port reflection \\|Sdd11\\|, \\|Sdd22\\| |")
    assert cells[1] == "0.1 to 40 GHz, trimmed code and code + 2"
    assert cells[2:5] == ["10.0000", "10.0000", "14.0000"] and cells[6] == ", ".join(dt.CORNERS)
    assert row_cells(text, "| Stability factor mu, least")[-1] == "extracted core, bench ports"
    for port in ("in", "out", "both"):
        assert f"bench terminations_{port} |" in text
    once = [ln for ln in text.splitlines() if ln.endswith("bench trim_once |")]
    assert len(once) == 5
    assert "bench iip3" not in text


def test_a_missing_figure_of_a_new_bench_fails(tmp_path):
    with pytest.raises(dt.TableError, match="no run of bench ports printed mu_min"):
        dt.table(canned(tmp_path, drop=("ports", "mu_min")))
    other = tmp_path / "other"
    other.mkdir()
    with pytest.raises(dt.TableError, match="bench trim_once printed distance"):
        dt.table(canned(other, drop=("trim_once", "distance")))


def test_a_garbled_figure_of_a_new_bench_fails(tmp_path):
    folder = canned(tmp_path)
    log = folder / "terminations_both" / "ss_hot" / "command.log"
    log.write_text(log.read_text().replace("decay_db = 12", "decay_db = nan"))
    with pytest.raises(dt.TableError, match="terminations_both.decay_db has a value that is not a number"):
        dt.table(folder)
