#-----------------------------------------------------------------------------------------------
# test_plots.py           datasheet plots on small canned runs
#-----------------------------------------------------------------------------------------------
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_plots():
    spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
    mod = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = mod                    # its dataclasses look their module up
    spec.loader.exec_module(mod)
    return mod


plots = load_plots()
CORNERS = ("tt", "ss_cold")
CELLS = ("* The cells of bench {bench}\n* tsura_core, extracted by Magic\n.subckt tsura_core a b\n.ends\n"
         "* tsura_bias\n.subckt tsura_bias a b\n.ends\n* tsura_res\n.subckt tsura_res a b\n.ends\n")
FREQS = np.linspace(5e9, 35e9, 31)
PORT_FREQS = np.linspace(plots.ports_bench.F_START, plots.ports_bench.F_STOP, plots.ports_bench.POINTS)


def gain(code):
    return -4.0 + 0.2 * code


def run_folder(path, bench, corner, code=None):
    path.mkdir(parents=True)
    (path / "cells.spice").write_text(CELLS.format(bench=bench))
    (path / "header.spice").write_text(f"* {corner}\n.temp 27\n")
    if code is not None:
        (path / "command.log").write_text(f"trimmed code {code}\ncode = {code}\nf0_ghz = 15\n")
    return path


def write_s21(path, peak=0.9):
    lines = [" frequency         real(s21)         imag(s21)        "]
    for f in FREQS:
        lines.append(f" {f:.10e}  {peak / (1 + abs(f - 15e9) / 3e9):.10e}  {0.0:.10e} ")
    path.write_text("\n".join(lines) + "\n")


def write_sweep(path, missing=()):
    lines = [f"{'code':>4} {'f0_GHz':>7} {'s21_dB':>7} {'fbw_%':>6} {'rej30':>6} {'peak':>6}"]
    for c in range(32):
        lines.append(f"{c:4d} missing" if c in missing else
                     f"{c:4d} {15.0:7.3f} {gain(c):7.2f} {24.0:6.1f} {38.0:6.1f} {gain(c) + 0.5:6.2f}")
    path.write_text("\n".join(lines) + "\n")


def write_trim(root, code=14):
    for corner in CORNERS:
        d = run_folder(root / "tsura.sim.trim" / "spec" / "trim" / corner, "trim", corner, code)
        write_s21(d / f"s21_c{code}.txt")
        write_sweep(d / "sweep.txt")
    return root / "tsura.sim.trim" / "spec" / "trim"


def write_ring(root, code=14):
    d = run_folder(root / "tsura.sim.ring" / "spec" / "ring" / "tt", "ring", "tt", code)
    (d / "ring.txt").write_text(
        f"# ring of the kick at each code, corner tt, trimmed code {code} (benches/ring.py)\n"
        "# code ring_ghz ring_q tau_ns decay_db\n"
        "   0   16.500    6.000   0.1157   -12.00\n"
        "   8 not fitted: the ring died within three periods: no envelope to fit; decay_db -9.50\n"
        "  16   16.300   10.000   0.1953   -10.00\n")
    return d


def write_model(root, code=14):
    d = run_folder(root / "tsura.sim.model" / "spec" / "model" / "tt", "model", "tt", code)
    rows = ["# the model at every code", "# code f0_ghz s21_db fbw_pct rej30_db ring_ghz ring_q"]
    rows += [f"{c} 15.0 {gain(c):.3f} 24.0 38.0 16.4 {6 + 0.25 * c:.3f}" for c in range(32)]
    (d / "model_codes.txt").write_text("\n".join(rows) + "\n")
    s21 = [f"# |S21| in dB at code {code}: the model and the transistors", "# freq_hz model_db transistors_db"]
    s21 += [f"{f:.6e} {-20 + f / 1e9:.4f} {-20.1 + f / 1e9:.4f}" for f in FREQS]
    (d / "model_s21.txt").write_text("\n".join(s21) + "\n")
    noise = [f"# output noise at code {code}, V^2/Hz", "# freq_hz transistors model"]
    noise += [f"{f:.6e} 1.8e-18 1.9e-18" for f in FREQS]
    (d / "noise.txt").write_text("\n".join(noise) + "\n")
    return d


def port_sdd(code, trimmed):
    """A differential two-port: |Sdd11| rises to 0.5 at 40 GHz, Sdd21 peaks at 15 GHz, more at code + 2."""
    f = PORT_FREQS
    s = np.zeros((f.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 0.2 + 0.3 * f / f[-1]
    s[:, 1, 1] = 0.1j
    s[:, 1, 0] = s[:, 0, 1] = (0.6 if code == trimmed else 0.7) * np.exp(-((f - 15e9) / 5e9) ** 2)
    return s


def write_ports(root, code=14):
    """The ports bench's run at tt: four drive files a code, each the port voltages of one drive.

    The single-ended S of a purely differential two-port is Md^T Sdd Md, Md taking (p - n) / sqrt 2
    of each pair; a 20 mA drive into 50 ohm gives v = (S + 1) / 2 at each port."""
    d = run_folder(root / "tsura.sim.ports" / "spec" / "ports" / "tt", "ports", "tt", code)
    md = np.array([[1, -1, 0, 0], [0, 0, 1, -1]]) / math.sqrt(2)
    bench = plots.ports_bench
    codes = sorted({code, min(code + 2, 31)})
    sdd = {k: port_sdd(k, code) for k in codes}
    for k in codes:
        s = np.einsum("ai,fab,bj->fij", md, sdd[k], md)
        for j, port in enumerate(plots.touchstone.PORTS):
            v = (s[:, :, j] + np.eye(4)[j]) / 2
            lines = [" frequency " + " ".join(f"real(v({p})) imag(v({p}))" for p in plots.touchstone.PORTS)]
            lines += [f" {f:.12e} " + " ".join(f"{x.real:.12e} {x.imag:.12e}" for x in row)
                      for f, row in zip(PORT_FREQS, v)]
            (d / f"drive_c{k}_{port}.txt").write_text("\n".join(lines) + "\n")
    reflection = max(float(np.max(np.abs(s[:, i, i]))) for s in sdd.values() for i in (0, 1))
    mu = min(float(np.min(bench.mu_factor(s))) for s in sdd.values())
    with open(d / "command.log", "a") as fh:
        fh.write(f"reflection_max = {reflection:.6g}\nmu_min = {mu:.6g}\n")
    return d


@pytest.fixture
def runs(tmp_path):
    out = tmp_path / "doc"
    out.mkdir()
    args = ["--trim", str(write_trim(tmp_path)), "--ring", str(write_ring(tmp_path)),
            "--model", str(write_model(tmp_path)), "--ports", str(write_ports(tmp_path)),
            "--corners", ",".join(CORNERS), "--out", str(out)]
    return tmp_path, out, args


def fails(capsys, args, *words):
    assert plots.main(args) == 1
    err = capsys.readouterr().err
    for w in words:
        assert w in err, err
    return err


# readers

def test_s21_reads_frequency_and_db(tmp_path):
    path = tmp_path / "s21_c3.txt"
    write_s21(path, peak=0.5)
    f, db = plots.read_s21(path)
    assert f[0] == pytest.approx(5e9) and f[-1] == pytest.approx(35e9)
    assert db[10] == pytest.approx(20 * math.log10(0.5))          # 15 GHz


def test_sweep_gives_nan_for_a_missing_band(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, missing=(27, 28))
    gains = plots.read_sweep(path)
    assert sorted(gains) == list(range(32))
    assert gains[3] == pytest.approx(gain(3), abs=0.01)
    assert math.isnan(gains[27]) and math.isnan(gains[28])


def test_ring_keeps_fitted_codes_and_reasons(tmp_path):
    d = write_ring(tmp_path, code=15)
    code, q, unfitted = plots.read_ring(d / "ring.txt")
    assert code == 15
    assert q == {0: 6.0, 16: 10.0}
    assert unfitted == {8: "the ring died within three periods: no envelope to fit"}


def test_model_codes_and_printed_code(tmp_path):
    d = write_model(tmp_path, code=12)
    q = plots.read_model_codes(d / "model_codes.txt")
    assert q[0] == pytest.approx(6.0) and q[31] == pytest.approx(6 + 0.25 * 31)
    assert plots.printed_code(d) == 12


def test_ports_gives_sdd_and_mu_at_both_codes(tmp_path):
    ports = plots.read_ports(write_ports(tmp_path, code=14))
    assert ports.codes == [14, 16] and ports.code == 14
    assert ports.freq[0] == pytest.approx(0.1e9) and ports.freq[-1] == pytest.approx(40e9)
    for k in ports.codes:
        np.testing.assert_allclose(ports.sdd[k], port_sdd(k, 14), atol=1e-9)
    value, term, code, f = ports.reflection()
    assert (term, code) == ("Sdd11", 14) and value == pytest.approx(0.5) and f == pytest.approx(40e9)
    mu, code, f = ports.least_mu()
    assert code == 16 and 10e9 < f < 20e9
    assert mu == pytest.approx(float(np.min(plots.ports_bench.mu_factor(port_sdd(16, 14)))), rel=1e-9)


def test_ports_at_the_top_code_is_one_code(tmp_path):
    ports = plots.read_ports(write_ports(tmp_path, code=31))
    assert ports.codes == [31]


def test_run_names_its_netlist(tmp_path):
    d = run_folder(tmp_path / "p.sim.trim" / "spec" / "trim" / "tt", "trim", "tt")
    run = plots.run_of(d, "trim", "tt")
    assert run.name == "p.sim.trim"
    assert run.netlist == "the extracted core with tsura_bias and tsura_res as schematics"


# the whole script

def test_writes_five_small_plots_and_the_record(runs):
    _, out, args = runs
    assert plots.main(args) == 0
    for name in ("s21_corners", "gain_code", "ring_q", "model_vs_transistors", "ports"):
        png = out / f"{name}.png"
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert png.stat().st_size < 100_000
    text = (out / "plots.txt").read_text()
    assert "generated by doc/plots.py" in text
    assert "14 at tt" in text and "not fitted at code 8" in text
    assert "the extracted core with tsura_bias and tsura_res as schematics" in text
    words = " ".join(text.split())
    assert "ports.png shows" in words and "code 14 (trimmed) and code 16" in words
    assert "largest reflection is 0.5000 (Sdd11 at code 14, 40 GHz)" in words


def test_missing_file_names_it_and_draws_nothing(runs, capsys):
    root, out, args = runs
    (root / "tsura.sim.model/spec/model/tt/model_codes.txt").unlink()
    fails(capsys, args, "missing file", "model_codes.txt")
    assert list(out.iterdir()) == []


def test_missing_run_folder(runs, capsys):
    root, _, args = runs
    args[args.index("--ring") + 1] = str(root / "nowhere")
    fails(capsys, args, "missing run folder", "nowhere")


def test_garbled_number(runs, capsys):
    root, out, _ = runs
    path = root / "tsura.sim.model/spec/model/tt/noise.txt"
    path.write_text(path.read_text().replace("1.9e-18", "1.9e-1x", 1))
    fails(capsys, runs[2], "noise.txt line 3", "'1.9e-1x' is not a number")
    assert list(out.iterdir()) == []


def test_short_line(runs, capsys):
    root, _, args = runs
    path = root / "tsura.sim.trim/spec/trim/ss_cold/s21_c14.txt"
    path.write_text(path.read_text() + " 3.6e10 0.1\n")
    fails(capsys, args, "s21_c14.txt line 33", "2 fields, not 3")


def test_a_code_left_out_of_the_sweep(runs, capsys):
    root, _, args = runs
    path = root / "tsura.sim.trim/spec/trim/tt/sweep.txt"
    path.write_text("\n".join(path.read_text().split("\n")[:-3]) + "\n")
    fails(capsys, args, "sweep.txt", "not 0 to 31")


def test_columns_renamed(runs, capsys):
    root, _, args = runs
    path = root / "tsura.sim.model/spec/model/tt/model_codes.txt"
    path.write_text(path.read_text().replace("ring_q", "ring_quality"))
    fails(capsys, args, "model_codes.txt", "data before the line naming the columns")


def test_runs_of_different_designs(runs, capsys):
    root, _, args = runs
    path = root / "tsura.sim.ring/spec/ring/tt/ring.txt"
    path.write_text(path.read_text().replace("trimmed code 14", "trimmed code 16"))
    fails(capsys, args, "trimmed code 16", "different designs")


def test_wrong_bench_folder(runs, capsys):
    root, _, args = runs
    args[args.index("--ring") + 1] = str(root / "tsura.sim.model/spec/model/tt")
    fails(capsys, args, "not a run of bench ring")


def test_missing_drive_file(runs, capsys):
    root, out, args = runs
    (root / "tsura.sim.ports/spec/ports/tt/drive_c16_outn.txt").unlink()
    fails(capsys, args, "missing file", "drive_c16_outn.txt")
    assert list(out.iterdir()) == []


def test_garbled_drive_file(runs, capsys):
    root, out, args = runs
    path = root / "tsura.sim.ports/spec/ports/tt/drive_c14_inp.txt"
    lines = path.read_text().split("\n")
    lines[5] = lines[5].replace("e-", "x-", 1)
    path.write_text("\n".join(lines))
    fails(capsys, args, "drive_c14_inp.txt", "garbled")
    assert list(out.iterdir()) == []


def test_drive_file_off_the_grid(runs, capsys):
    root, _, args = runs
    path = root / "tsura.sim.ports/spec/ports/tt/drive_c16_inn.txt"
    path.write_text("\n".join(path.read_text().split("\n")[:-2]) + "\n")
    fails(capsys, args, "drive_c16_inn.txt", "399 frequencies, not the 400")


def test_drive_file_columns_renamed(runs, capsys):
    root, _, args = runs
    path = root / "tsura.sim.ports/spec/ports/tt/drive_c14_outp.txt"
    path.write_text(path.read_text().replace("real(v(outn))", "real(v(out))", 1))
    fails(capsys, args, "drive_c14_outp.txt", "columns")


def test_ports_figures_differ_from_the_printed_ones(runs, capsys):
    root, _, args = runs
    path = root / "tsura.sim.ports/spec/ports/tt/command.log"
    path.write_text(path.read_text().replace("mu_min = ", "mu_min = 1"))
    fails(capsys, args, "the drive files give mu_min", "the run printed")


def test_ports_run_of_another_design(runs, capsys):
    root, _, args = runs
    args[args.index("--ports") + 1] = str(write_ports(root / "other", code=16))
    fails(capsys, args, "the ports run", "trimmed code 16", "different designs")


def test_ports_folder_of_another_bench(runs, capsys):
    root, _, args = runs
    args[args.index("--ports") + 1] = str(root / "tsura.sim.model/spec/model/tt")
    fails(capsys, args, "not a run of bench ports")


def test_netlist_with_every_block_extracted(tmp_path):
    path = tmp_path / "run"
    path.mkdir()
    (path / "cells.spice").write_text("* The cells of bench trim\n* tsura_bias, extracted by Magic\n"
                                      "* tsura_core, extracted by Magic\n* tsura_res, extracted by Magic\n")
    (path / "header.spice").write_text("* tt\n")
    run = plots.run_of(path, "trim", "tt")
    assert run.netlist == "every block extracted (tsura_bias, tsura_core, tsura_res)"
