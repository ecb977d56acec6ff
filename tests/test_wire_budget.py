#-----------------------------------------------------------------------------------------------
# test_wire_budget.py     wire budget figures from a known netlist
#-----------------------------------------------------------------------------------------------
import pytest

from conftest import ROOT, load_bench

CASE = ROOT / "tests" / "cases" / "wire_budget_core.spice"


@pytest.fixture
def wb():
    return load_bench("wire_budget")


def test_known_answer(wb):
    f = wb.budget(wb.couplings(CASE))
    # x1p: 3 to vss + 2 to x1n + 0.30 + 0.15 to x2 + 1 to ta, plus the partner again
    assert f["x1p_ff"] == pytest.approx(3 + 2 + 0.30 + 0.15 + 1 + 2)
    assert f["x1n_ff"] == pytest.approx(4 + 2 + 0.20 + 0.25 + 2)
    assert f["x2p_ff"] == pytest.approx(3.5 + 1 + 0.30 + 0.25 + 1)
    assert f["x_wire_ff"] == pytest.approx(8.45)
    assert f["x1_x2_uncancelled_ff"] == pytest.approx(0.30 + 0.20 - 0.15 - 0.25)
    assert f["ta_ff"] == pytest.approx(11)           # an emitter's wiring is not the tail's
    assert f["tb_ff"] == pytest.approx(12)           # two capacitors on one pair of nets add
    assert f["tail_wire_ff"] == pytest.approx(12)


def test_the_sign_of_the_uncancelled_coupling_does_not_matter(wb, tmp_path):
    text = CASE.read_text().replace("Cw8 x1p x2n 0.15e-15", "Cw8 x1p x2n 0.65e-15")
    path = tmp_path / "core.spice"
    path.write_text(text)
    assert wb.budget(wb.couplings(path))["x1_x2_uncancelled_ff"] == pytest.approx(0.40)


def test_a_missing_net_fails(wb, tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("\n".join(l for l in CASE.read_text().split("\n") if " tb " not in l))
    with pytest.raises(ValueError, match="net tb has"):
        wb.budget(wb.couplings(path))


def test_a_netlist_without_capacitors_fails(wb, tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("* a schematic\n.subckt tsura_core x1p x1n\n.ends\n")
    with pytest.raises(ValueError, match="no capacitor"):
        wb.couplings(path)


def test_a_garbled_capacitor_line_fails(wb, tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CASE.read_text() + "Cw99 x1p\n")
    with pytest.raises(ValueError, match="unparsed"):
        wb.couplings(path)


def test_the_command_fails_on_a_missing_file(wb, tmp_path):
    import subprocess
    import sys
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "wire_budget.py"), str(tmp_path / "none")],
                       capture_output=True, text=True)
    assert r.returncode == 1 and r.stdout == ""
