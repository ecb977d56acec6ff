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
    sheet.write_text("# sheet\n" + dt.BEGIN + "\nSTALE TABLE\n" + dt.END + "\n" + dt.TERMS_BEGIN + "\n"
                     + dt.TERMS_END + "\nrest\n")
    folder = with_terminations(canned(tmp_path))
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
    assert row_cells(text, "| Stability factor mu, least")[-1] == "extracted blocks, bench ports"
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


def with_terminations(folder):
    """The three terminations benches with each case's figures: 1 nH of both ports oscillates at
    ss_hot alone, and shorted both ports at every corner."""
    for port in ("in", "out", "both"):
        for i, corner in enumerate(dt.CORNERS):
            lines = []
            for j, kind in enumerate(("open", "short", "c150f", "l1n")):
                d = -30.0 + i + j
                if port == "both" and (kind == "short" or (kind == "l1n" and corner == "ss_hot")):
                    d = 150.0 + i
                lines += [f"decay_{kind}_db = {d}", f"ring_q_{kind} = {10 + i + j}"]
            log = folder / f"terminations_{port}" / corner / "command.log"
            log.write_text(log.read_text() + "\n".join(lines) + "\n")
    return folder


def test_terminations_table_gives_each_cases_least_margin(tmp_path):
    text = dt.terminations_table(with_terminations(canned(tmp_path)))
    rows = {ln.split(" | ")[0].strip("| "): [c.strip(" |") for c in ln.split(" | ")[1:]]
            for ln in text.splitlines()[2:]}
    assert rows["open"][0] == "-26.0 dB, ring Q 14.0 (ff_hot)"
    assert rows["shorted"][2] == "oscillates at every corner (up to +154.0 dB)"
    assert rows["1 nH"][2] == "oscillates at ss_hot (up to +152.0 dB)"
    assert rows["150 fF"][1] == "-24.0 dB, ring Q 16.0 (ff_hot)"


def test_terminations_table_fails_on_a_missing_case(tmp_path):
    with pytest.raises(dt.TableError, match="terminations_in printed decay_open_db"):
        dt.terminations_table(canned(tmp_path))


def test_both_tables_are_written_between_their_markers(tmp_path, monkeypatch):
    folder = with_terminations(canned(tmp_path))
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"a\n{dt.BEGIN}\nold\n{dt.END}\nb\n{dt.TERMS_BEGIN}\nold\n{dt.TERMS_END}\nc\n")
    monkeypatch.setattr("sys.argv", ["datasheet_tables.py", "--spec", str(folder), "--run", "a run",
                                     "--datasheet", str(sheet)])
    dt.main()
    text = sheet.read_text()
    assert "\nold\n" not in text and text.count("Source run: a run.") == 2
    assert text.index(dt.TERMS_BEGIN) < text.index("| Termination |") < text.index(dt.TERMS_END)
