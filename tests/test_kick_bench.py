#-----------------------------------------------------------------------------------------------
# test_kick_bench.py      kick bench on canned data, no simulator
#-----------------------------------------------------------------------------------------------
import math

import pytest

from conftest import load_bench


def load_kick():
    return load_bench("kick")


def canned_bands(gain_of):
    from trim.procedure import Band
    return {c: Band(peak_db=gain_of(c) + 0.5, f_peak=15e9, f_low=13.2e9, f_high=16.8e9, f0=15e9,
                    gain_db=gain_of(c), fbw_pct=24.0, rej30_db=38.0) for c in range(32)}


def write_ring(path, amp0=0.6e-3, tau=0.3e-9):
    """A kick that rings down: quiet before 2 ns, then amp0*exp(-t/tau)*sin(w t)."""
    lines = ["time vd1 vd2"]
    t = 0.0
    while t <= 22e-9 + 1e-15:
        v = 0.0 if t < 2e-9 else amp0 * math.exp(-(t - 2e-9) / tau) * math.sin(2 * math.pi * 15e9 * (t - 2e-9))
        lines.append(f"{t:.6e} {v:.6e} {v:.6e}")
        t += 2e-12
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def kick(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    mod = load_kick()
    draws = f"{mod.BIAS_DRAW} = 1.0e-03\n{mod.PAIR_DRAW} = 1.02\n"
    decks = []

    def fake_run(deck, name, minutes=0):
        decks.append(deck)
        write_ring(tmp_path / "kick.txt")
        return draws

    monkeypatch.setattr(mod, "run_ngspice", fake_run)
    monkeypatch.setattr(mod, "ramp_run", lambda: (1.0, [1.0e-03]))
    mod.decks = decks
    mod.draws = draws
    return mod


def figures(text):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in text.strip().split("\n"))}


def test_failed_trim_prints_pass_zero_kicks_code_31_and_exits_zero(kick, monkeypatch, capsys):
    monkeypatch.setattr(kick, "trim_sweep", lambda probes=(): (canned_bands(lambda c: -5.0 + 0.1 * c), kick.draws * 32))
    kick.main(kick.body)                     # no SystemExit: the bench exits 0
    out = figures(capsys.readouterr().out)
    assert out["pass"] == 0
    assert "code" not in out and "s21_db" not in out
    assert out["decay_db"] <= 0
    assert ".param code=31" in kick.decks[0]


def test_code_zero_above_target_is_a_failed_trim(kick, monkeypatch, capsys):
    monkeypatch.setattr(kick, "trim_sweep", lambda probes=(): (canned_bands(lambda c: -0.5 + 0.1 * c), kick.draws * 32))
    kick.main(kick.body)
    assert figures(capsys.readouterr().out)["pass"] == 0
    assert ".param code=31" in kick.decks[0]


def test_passing_trim_kicks_code_plus_two(kick, monkeypatch, capsys):
    monkeypatch.setattr(kick, "trim_sweep", lambda probes=(): (canned_bands(lambda c: -3.0 + 0.15 * c), kick.draws * 32))
    kick.main(kick.body)
    out = figures(capsys.readouterr().out)
    # -3 + 0.15 c >= -1 first at c = 14: trimmed 13, kicked 15
    assert out["code"] == 13 and out["pass"] == 1
    assert ".param code=15" in kick.decks[0]


def test_draws_that_differ_between_runs_fail_the_run(kick, monkeypatch, capsys):
    other = kick.draws.replace("1.02", "0.97")
    monkeypatch.setattr(kick, "trim_sweep", lambda probes=(): (canned_bands(lambda c: -3.0 + 0.15 * c), other * 32))
    with pytest.raises(SystemExit) as e:
        kick.main(kick.body)
    assert e.value.code == 1
    assert "pass" not in capsys.readouterr().out


# ---- the decay figure on synthetic waveforms -------------------------------------------------

W = 2 * math.pi * 15e9


def waveform(parts, t_end=22e-9, dt=2e-12, offset=1.3e-3):
    """vd(t) = offset + sum of the parts, each a function of the time after the kick (0 before it)."""
    t, v = [], []
    x = 0.0
    while x <= t_end + 1e-15:
        tk = x - 2e-9
        t.append(x)
        v.append(offset + (sum(p(tk) for p in parts) if tk >= 0 else 0.0))
        x += dt
    return t, v


def ring(amp, tau):
    return lambda tk: amp * math.exp(-tk / tau) * math.sin(W * tk)


def grow(amp, tau):
    return lambda tk: amp * math.exp(tk / tau) * math.sin(W * tk + 0.3)


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return load_kick()


def test_a_ring_that_dies_decays(bench):
    t, v = waveform([ring(0.6e-3, 0.3e-9)])
    assert bench.decay_of(t, v) <= 0


def test_a_slow_decay_reads_negative(bench):
    t, v = waveform([ring(0.6e-3, 0.3e-9), ring(20e-9, 9e-9)])
    assert bench.decay_of(t, v) == pytest.approx(20 * math.log10(math.exp(-10 / 9)), abs=0.5)


def test_a_mode_still_growing_fails(bench):
    # The kick puts 0.6 mV on the resonator, dying through Rf, and an unstable mode starts at
    # 0.1 mV and grows with a 12 ns time constant.  A ratio of the last 2 ns over the first 2 ns
    # would read about -3 dB and pass; the bench's windows must fail it.
    t, v = waveform([ring(0.6e-3, 0.3e-9), grow(0.1e-3, 12e-9)])
    first = max(abs(x - 1.3e-3) for ti, x in zip(t, v) if 2e-9 <= ti <= 4e-9)
    last = max(abs(x - 1.3e-3) for ti, x in zip(t, v) if 20e-9 <= ti <= 22e-9)
    assert 20 * math.log10(last / first) < 0          # the old figure passes it
    assert bench.decay_of(t, v) > 0                   # the bench fails it


def test_an_oscillation_already_running_fails(bench):
    t, v = waveform([])
    v = [x + 50e-3 * math.sin(W * ti) for ti, x in zip(t, v)]
    assert bench.decay_of(t, v) > 0


def test_a_latch_fails(bench):
    t, v = waveform([lambda tk: 0.13 * (1 - math.exp(-tk / 0.5e-9))])
    assert bench.decay_of(t, v) > 0


# ---- the ring's loaded Q on synthetic rings ---------------------------------------------------

def q_ring(amp, q, f=15e9):
    """A ring of loaded Q at f: envelope time constant Q / (pi f)."""
    tau = q / (math.pi * f)
    return lambda tk: amp * math.exp(-tk / tau) * math.sin(2 * math.pi * f * tk + 0.4)


def settling(amp, tau):
    return lambda tk: amp * math.exp(-tk / tau)


@pytest.mark.parametrize("q", [3.0, 12.0, 40.0])
def test_ring_q_of_a_known_ring(bench, q):
    t, v = waveform([q_ring(37e-6 * math.exp(0.3 * math.pi * 15 / q), q)])
    f, got, tau = bench.ring_of(t, v)
    assert f == pytest.approx(15e9, rel=0.01)
    assert got == pytest.approx(q, rel=0.03)
    assert tau == pytest.approx(q / (math.pi * 15e9), rel=0.03)


def test_ring_q_under_a_slow_settling(bench):
    # the kick bench at tt: a 15 GHz ring of Q 12 over an RC settling of 7.7 ns
    t, v = waveform([q_ring(60e-6, 12.0), settling(2e-6, 7.7e-9)])
    assert bench.ring_of(t, v)[1] == pytest.approx(12.0, rel=0.05)


def test_ring_q_at_another_frequency(bench):
    t, v = waveform([q_ring(50e-6, 8.0, f=13.1e9)])
    f, q, _ = bench.ring_of(t, v)
    assert f == pytest.approx(13.1e9, rel=0.01)
    assert q == pytest.approx(8.0, rel=0.03)


def test_a_factor_of_two_in_q_is_seen(bench):
    t, v = waveform([q_ring(50e-6, 12.0)])
    t2, v2 = waveform([q_ring(50e-6, 24.0)])
    assert bench.ring_of(t2, v2)[1] / bench.ring_of(t, v)[1] == pytest.approx(2.0, rel=0.05)


def test_a_growing_ring_reads_a_negative_q(bench):
    t, v = waveform([grow(1e-6, 2e-9)])
    _, q, tau = bench.ring_of(t, v)
    assert q < 0 and tau < 0


def test_no_ring_fails_the_run(bench):
    t, v = waveform([settling(1e-6, 1e-9)])
    with pytest.raises(bench.SimError):
        bench.ring_of(t, v)
