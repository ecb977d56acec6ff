#-----------------------------------------------------------------------------------------------
# test_touchstone.py      mixed-mode conversion and Touchstone file, no simulator
#-----------------------------------------------------------------------------------------------
import numpy as np
import pytest
import skrf

from conftest import load_bench

F = np.array([10e9, 15e9, 20e9])


@pytest.fixture
def ts():
    return load_bench("touchstone")


def constant(s):
    """A single-ended 4-port (inp, inn, outp, outn) that is the same at every frequency of F."""
    return np.broadcast_to(np.array(s, dtype=complex), (F.size, 4, 4)).copy()


def unbalanced():
    """A one-way, unbalanced 4-port: every term differs, so a swap or a factor of 2 shows."""
    s = np.zeros((4, 4), dtype=complex)
    s[0, 0], s[1, 1], s[2, 2] = 0.2, 0.1, 0.4      # S11, S22, S33 (S44 = 0)
    s[0, 1] = 0.04                                 # inn to inp
    s[3, 2] = 0.06                                 # outp to outn
    s[2, 0], s[3, 1] = 0.5, 0.3j                   # inp to outp, inn to outn
    return constant(s)


# Its mixed-mode terms by hand, with Sdd_kl = (S_pp - S_pn - S_np + S_nn) / 2 and the like, for
# p, n the positive and negative single-ended ports of mixed-mode ports k (rows) and l (columns):
#   Sdd11 = (0.2 - 0.04 - 0 + 0.1) / 2            Sdd21 = (0.5 - 0 - 0 + 0.3j) / 2
#   Sdd22 = (0.4 - 0 - 0.06 + 0) / 2              Sdd12 = 0 (one-way)
#   Sdc11 = (0.2 + 0.04 - 0 - 0.1) / 2            Sdc21 = (0.5 + 0 - 0 - 0.3j) / 2
#   Scd11 = (0.2 - 0.04 + 0 - 0.1) / 2            Scd21 = (0.5 - 0 + 0 - 0.3j) / 2
#   Sdc22 = (0.4 + 0 - 0.06 - 0) / 2              Scd22 = (0.4 - 0 + 0.06 - 0) / 2
#   Scc11 = (0.2 + 0.04 + 0 + 0.1) / 2            Scc21 = (0.5 + 0.3j) / 2,  Scc22 = 0.46 / 2
UNBALANCED_MM = np.array([
    # d1        d2            c1       c2
    [0.13,      0,            0.07,    0],           # d1
    [0.25+0.15j, 0.17,        0.25-0.15j, 0.17],     # d2
    [0.03,      0,            0.17,    0],           # c1
    [0.25-0.15j, 0.23,        0.25+0.15j, 0.23],     # c2
])


def test_unbalanced_network_matches_the_hand_answer(ts):
    mm = ts.mixed_mode(F, unbalanced())
    assert list(mm.port_modes) == ["D", "D", "C", "C"]
    assert np.allclose(mm.z0, [100, 100, 25, 25])
    for k in range(F.size):
        np.testing.assert_allclose(mm.s[k], UNBALANCED_MM, atol=1e-12)


def test_swapped_pair_changes_the_answer(ts):
    """inp and inn exchanged: Sdd21 changes sign, so a swap in the bench cannot pass unseen."""
    s = unbalanced()[:, [1, 0, 2, 3]][:, :, [1, 0, 2, 3]]
    mm = ts.mixed_mode(F, s)
    assert mm.s[0, 1, 0] == pytest.approx(-UNBALANCED_MM[1, 0])    # (0 - 0.5 - 0.3j + 0) / 2


def test_ideal_differential_through(ts):
    s = np.zeros((4, 4))
    s[2, 0] = s[0, 2] = s[3, 1] = s[1, 3] = 1.0     # inp to outp, inn to outn
    mm = ts.mixed_mode(F, constant(s))
    np.testing.assert_allclose(mm.s[:, :2, :2], [[[0, 1], [1, 0]]] * F.size, atol=1e-12)   # Sdd
    np.testing.assert_allclose(mm.s[:, 2:, 2:], [[[0, 1], [1, 0]]] * F.size, atol=1e-12)   # Scc
    assert np.abs(mm.s[:, :2, 2:]).max() < 1e-12 and np.abs(mm.s[:, 2:, :2]).max() < 1e-12
    assert ts.worst_conversion(mm, (10e9, 20e9))[0] == ts.CONV_FLOOR_DB


def test_conversion_is_the_largest_term_in_the_band(ts):
    mm = ts.mixed_mode(F, unbalanced())
    db, term, f = ts.worst_conversion(mm, (10e9, 20e9))
    assert db == pytest.approx(20 * np.log10(abs(0.25 + 0.15j)))    # |Sdc21| = |Scd21|
    assert term in ("Sdc21", "Scd21")


def test_voltages_to_s_on_a_series_resistor_pair(ts):
    """100 ohm in series from inp to outp and from inn to outn; 50-ohm terminations.

    Driving one input with 20 mA (1 V EMF behind 50 ohm): v_in = 20 mA x (50 || 150) = 0.75 V and
    v_out = 0.25 V.  By hand, Sdd11 = (300 - 100) / (300 + 100) = 0.5, Sdd21 = 2 x 100 / 400 = 0.5,
    Scc11 = (75 - 25) / (75 + 25) = 0.5, Scc21 = 2 x 25 / 100 = 0.5, and no mode conversion.
    """
    def drive(j):
        v = np.zeros((F.size, 4))
        near, far = {0: (0, 2), 1: (1, 3), 2: (2, 0), 3: (3, 1)}[j]
        v[:, near], v[:, far] = 0.75, 0.25
        return v.astype(complex)

    s = ts.s_from_drives([drive(j) for j in range(4)], current=0.02, z0=50.0)
    assert s[0, 0, 0] == pytest.approx(0.5) and s[0, 2, 0] == pytest.approx(0.5)
    mm = ts.mixed_mode(F, s)
    np.testing.assert_allclose(mm.s[0], [[0.5, 0.5, 0, 0], [0.5, 0.5, 0, 0],
                                         [0, 0, 0.5, 0.5], [0, 0, 0.5, 0.5]], atol=1e-12)


def test_voltages_to_s_keeps_the_direction(ts):
    """A one-way network: only the drive at inp reaches outp (0.3 V), so S31 = 0.6 and S13 = 0."""
    volts = [np.full((F.size, 4), 0.5, dtype=complex) * np.eye(4)[j] for j in range(4)]
    volts[0][:, 2] = 0.3
    s = ts.s_from_drives(volts, current=0.02, z0=50.0)
    np.testing.assert_allclose(s[1], [[0, 0, 0, 0], [0, 0, 0, 0], [0.6, 0, 0, 0], [0, 0, 0, 0]],
                               atol=1e-12)


def test_written_file_holds_sdd_at_100_ohm(ts, tmp_path):
    mm = ts.mixed_mode(F, unbalanced())
    path = tmp_path / "x.s2p"
    ts.write_s2p(mm, path, ["Tsura test line", "", "second line"])
    text = path.read_text()
    assert text.startswith("! Tsura test line\n!\n! second line\n")
    assert "# GHz S RI R 100.0" in text
    back = skrf.Network(str(path))
    assert back.nports == 2 and np.allclose(back.z0, 100)
    np.testing.assert_allclose(back.f, F)
    np.testing.assert_allclose(back.s[0], UNBALANCED_MM[:2, :2], atol=1e-10)
    assert ts.s21_db_at(path, 12.5e9) == pytest.approx(20 * np.log10(abs(0.25 + 0.15j)))


def test_s21_at_outside_the_file_fails(ts, tmp_path):
    path = tmp_path / "x.s2p"
    ts.write_s2p(ts.mixed_mode(F, unbalanced()), path, ["x"])
    with pytest.raises(ts.SimError, match="no two-port data"):
        ts.s21_db_at(path, 30e9)
    with pytest.raises(ts.SimError, match="was not written"):
        ts.s21_db_at(tmp_path / "missing.s2p", 15e9)


@pytest.mark.parametrize("bad, message", [
    (np.zeros((3, 2, 2)), "shape"),
    (np.zeros((2, 4, 4)), "shape"),
    (np.full((3, 4, 4), np.nan), "not a number"),
])
def test_garbled_s_fails(ts, bad, message):
    with pytest.raises(ts.SimError, match=message):
        ts.mixed_mode(F, bad)


def test_falling_frequencies_fail(ts):
    with pytest.raises(ts.SimError, match="do not rise"):
        ts.mixed_mode(F[::-1], unbalanced())


def test_missing_or_silent_drive_fails(ts):
    v = np.ones((F.size, 4), dtype=complex)
    with pytest.raises(ts.SimError, match="3 drives"):
        ts.s_from_drives([v, v, v])
    silent = v.copy()
    silent[:, 2] = 0
    with pytest.raises(ts.SimError, match="drive at outp gave no voltage"):
        ts.s_from_drives([v, v, silent, v])


def test_deck_drives_each_port_alone(ts, tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / name))
    lines = ts.deck(15).split("\n")
    assert lines.index(".param code=15") > 0 and "Vsp sp 0 dc 0" in lines
    control = lines[lines.index(".control"):]
    acs = [i for i, line in enumerate(control) if line.startswith("ac lin 391 1e+09 4e+10")]
    assert len(acs) == 4
    for port, i in zip(ts.PORTS, acs):
        on = [line for line in control[:i] if line.startswith("alter")]
        assert on[-1] == f"alter @i{port}[acmag]=0.02"
        assert all(f"alter @i{p}[acmag]=0" in on for p in ts.PORTS[:ts.PORTS.index(port)])
        assert control[i + 1].startswith(f"wrdata drive_{port}.txt")


def test_netlist_cells_name_the_extracted_core(ts, tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench x\n* tsura_core, extracted by Magic\n.subckt tsura_core a b\n"
                    ".ends tsura_core\n\n* tsura_bias\n.subckt tsura_bias iout vdd vss\n.ends\n")
    assert ts.netlist_cells(path) == ["tsura_core (extracted by Magic)", "tsura_bias (schematic)"]
    path.write_text("* nothing\n")
    with pytest.raises(ts.SimError, match="no subcircuit"):
        ts.netlist_cells(path)


def write_drive(path, rows, names=None):
    names = names or ("frequency real(v(inp)) imag(v(inp)) real(v(inn)) imag(v(inn)) "
                      "real(v(outp)) imag(v(outp)) real(v(outn)) imag(v(outn))")
    path.write_text(" " + names + "\n" + "".join(" ".join(f"{x:.6e}" for x in r) + "\n" for r in rows))


def test_drive_file_reads_back(ts, tmp_path):
    path = tmp_path / "drive_inp.txt"
    write_drive(path, [[f, 0.75, 0.01, 0, 0, 0.25, -0.02, 0, 0] for f in F])
    f, v = ts.read_drive(path, F)
    np.testing.assert_allclose(f, F)
    assert v.shape == (3, 4) and v[1, 0] == 0.75 + 0.01j and v[1, 2] == 0.25 - 0.02j


def test_missing_drive_file_fails(ts, tmp_path):
    with pytest.raises(ts.SimError, match="was not written"):
        ts.read_drive(tmp_path / "drive_inp.txt", F)


def test_garbled_drive_file_fails(ts, tmp_path):
    path = tmp_path / "drive_inp.txt"
    write_drive(path, [[f, 0.75, 0, 0, 0, 0.25, 0, 0, 0] for f in F])
    path.write_text(path.read_text() + "1.0e10 garbage\n")
    with pytest.raises(ts.SimError, match="unparsed line"):
        ts.read_drive(path, F)


def test_drive_file_with_other_columns_or_grid_fails(ts, tmp_path):
    path = tmp_path / "drive_inp.txt"
    write_drive(path, [[f, 1, 0, 0, 0] for f in F], names="frequency real(v(inp)) imag(v(inp)) a b")
    with pytest.raises(ts.SimError, match="columns"):
        ts.read_drive(path, F)
    write_drive(path, [[f, 0.75, 0, 0, 0, 0.25, 0, 0, 0] for f in F[:2]])
    with pytest.raises(ts.SimError, match="frequencies, not the 3"):
        ts.read_drive(path, F)
