#-----------------------------------------------------------------------------------------------
# test_iip3.py            two-tone extraction and IIP3 on synthetic waveforms
#-----------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from conftest import load_bench

F1, F2 = 15.0e9, 15.1e9             # an in-band pair on the 100 MHz grid
WINDOW = 10e-9
LEVELS = (-70.0, -65.0, -60.0, -55.0)


@pytest.fixture(scope="module")
def iip3():
    return load_bench("iip3")


def sim_grid(t_end=14e-9, f_top=F2, per_period=40):
    """Time points as the simulator writes them: a pinned step, not commensurate with the window."""
    h = 1 / (per_period * f_top)
    return np.arange(0.0, t_end + 0.5 * h, h)


def cubic_output(t, amp, a1, a3, f1=F1, f2=F2):
    x = amp * (np.cos(2 * math.pi * f1 * t) + np.cos(2 * math.pi * f2 * t + 0.4))
    return a1 * x + a3 * x ** 3


def dbm_of_emf(amp, iip3):
    """Available power of one tone of EMF amplitude amp."""
    return 10 * math.log10(amp ** 2 / (8 * iip3.R_DIFF) / 1e-3)


def sweep_of(iip3, output, levels=LEVELS, f1=F1, f2=F2, window=WINDOW):
    t = sim_grid(f_top=max(f1, f2))
    return [iip3.two_tone(t, output(t, iip3.emf_peak(p)), f1, f2, window) for p in levels]


# ---- the known answer: a memoryless cubic ----------------------------------------------------

def test_memoryless_cubic_gives_the_closed_form(iip3):
    a1, a3 = 0.9, -40.0
    rows = sweep_of(iip3, lambda t, amp: cubic_output(t, amp, a1, a3))
    for side in ("1", "2"):
        r = iip3.intercept(LEVELS, [getattr(x, "a" + side) for x in rows],
                           [getattr(x, "im" + side) for x in rows], [x.floor for x in rows])
        closed = dbm_of_emf(math.sqrt(4 / 3 * abs(a1 / a3)), iip3)
        assert r.iip3_dbm == pytest.approx(closed, abs=0.01)
        assert r.slope_tone == pytest.approx(1.0, abs=0.01)
        assert r.slope_im3 == pytest.approx(3.0, abs=0.01)
        assert r.gain_db == pytest.approx(20 * math.log10(2 * a1), abs=0.01)   # |S21| = 2 V / EMF
        assert r.levels == 4


def test_cubic_products_have_their_textbook_amplitudes(iip3):
    a1, a3, amp = 0.9, -40.0, 0.01
    t = sim_grid()
    r = iip3.two_tone(t, cubic_output(t, amp, a1, a3), F1, F2, WINDOW)
    assert r.a1 == pytest.approx(a1 * amp + 9 / 4 * a3 * amp ** 3, rel=1e-6)
    assert r.im1 == pytest.approx(3 / 4 * abs(a3) * amp ** 3, rel=1e-5)
    assert r.im2 == pytest.approx(3 / 4 * abs(a3) * amp ** 3, rel=1e-5)
    assert r.floor < 1e-9 * r.im1


# ---- known amplitudes ------------------------------------------------------------------------

def tones_and_products(t, a1, a2, b1, b2, f1=F1, f2=F2, noise=0.0, seed=1):
    w = 2 * math.pi
    v = (a1 * np.cos(w * f1 * t) + a2 * np.cos(w * f2 * t + 0.7)
         + b1 * np.cos(w * (2 * f1 - f2) * t + 1.1) + b2 * np.cos(w * (2 * f2 - f1) * t - 0.4)
         + 1e-3 * np.cos(w * 3 * f1 * t) + 0.2)                    # a harmonic and an offset
    return v + noise * np.random.default_rng(seed).standard_normal(len(t))


def test_known_amplitudes_are_found_over_a_floor(iip3):
    t = sim_grid()
    r = iip3.two_tone(t, tones_and_products(t, 4e-3, 3e-3, 2e-6, 5e-6, noise=1e-9), F1, F2, WINDOW)
    assert r.a1 == pytest.approx(4e-3, rel=1e-4)
    assert r.a2 == pytest.approx(3e-3, rel=1e-4)
    assert r.im1 == pytest.approx(2e-6, rel=1e-2)
    assert r.im2 == pytest.approx(5e-6, rel=1e-2)
    n = math.ceil(iip3.STEPS_PER_PERIOD * WINDOW * F2)
    assert 0.2 < r.floor / (2e-9 / math.sqrt(n)) < 5                # white noise in one bin


def test_intercept_of_lines_at_known_levels(iip3):
    gain, target = -1.2, -11.0
    c3 = gain - 2 * target                                          # IM3 line: 3 p + c3
    volts = math.sqrt(2 * iip3.R_DIFF * 1e-3)                       # 0 dBm in the load
    tone = [volts * 10 ** ((p + gain) / 20) for p in LEVELS]
    im3 = [volts * 10 ** ((3 * p + c3) / 20) for p in LEVELS]
    r = iip3.intercept(LEVELS, tone, im3, [1e-15] * 4)
    assert r.iip3_dbm == pytest.approx(target, abs=1e-9)
    assert r.gain_db == pytest.approx(gain, abs=1e-9)
    # IM3 referred to the input by another gain moves IIP3 by half the difference
    r = iip3.intercept(LEVELS, tone, im3, [1e-15] * 4, ref_gain_db=gain + 0.7)
    assert r.iip3_dbm == pytest.approx(target + 0.35, abs=1e-9)


def test_waveforms_of_known_levels_give_their_iip3(iip3):
    gain, target = -1.2, -11.0
    volts = math.sqrt(2 * iip3.R_DIFF * 1e-3)                       # 0 dBm in the load

    def output(t, amp):
        p = dbm_of_emf(amp, iip3)
        a = volts * 10 ** ((p + gain) / 20)
        b = volts * 10 ** ((3 * p + gain - 2 * target) / 20)
        return tones_and_products(t, a, a, b, b)

    rows = sweep_of(iip3, output)
    r = iip3.intercept(LEVELS, [x.a1 for x in rows], [x.im1 for x in rows], [x.floor for x in rows])
    assert r.iip3_dbm == pytest.approx(target, abs=0.01)


def test_out_of_band_pair_puts_im3_on_f0(iip3):
    f1, f2 = iip3.outband_tones(15.0076e9)
    assert (f1, f2) == (19e9, 23e9) and 2 * f1 - f2 == 15e9
    t = sim_grid(t_end=8e-9, f_top=f2)
    r = iip3.two_tone(t, tones_and_products(t, 1e-3, 2e-4, 3e-7, 1e-8, f1=f1, f2=f2), f1, f2,
                      iip3.OUTBAND_WINDOW)
    assert r.im1 == pytest.approx(3e-7, rel=1e-3)


def test_tones_lie_on_their_grids(iip3):
    f1, f2 = iip3.inband_tones(15.0076e9)
    assert f2 - f1 == pytest.approx(100e6)
    assert abs((f1 + f2) / 2 - 15.0076e9) <= 50e6
    for f in (f1, f2):
        assert (f * iip3.INBAND_WINDOW) == pytest.approx(round(f * iip3.INBAND_WINDOW), abs=1e-9)


def test_slope_far_from_three_is_reported_and_kept(iip3, capsys):
    volts = math.sqrt(2 * iip3.R_DIFF * 1e-3)
    tone = [volts * 10 ** ((p - 1) / 20) for p in LEVELS]
    im3 = [volts * 10 ** ((2 * p - 40) / 20) for p in LEVELS]       # grows 2:1
    r = iip3.intercept(LEVELS, tone, im3, [1e-15] * 4)
    assert r.slope_im3 == pytest.approx(2.0)
    assert "warning: the fitted IM3 slope is 2.00" in capsys.readouterr().err


# ---- failures: a SimError, never a number ----------------------------------------------------

def test_too_few_points_in_the_window_fail(iip3):
    t = sim_grid(per_period=10)
    with pytest.raises(iip3.SimError, match="time points in the window"):
        iip3.two_tone(t, cubic_output(t, 0.01, 0.9, -40.0), F1, F2, WINDOW)


def test_a_run_shorter_than_the_window_fails(iip3):
    t = sim_grid(t_end=8e-9)
    with pytest.raises(iip3.SimError, match="less than the 10 ns window"):
        iip3.two_tone(t, cubic_output(t, 0.01, 0.9, -40.0), F1, F2, WINDOW)


def test_a_tone_off_the_grid_fails(iip3):
    t = sim_grid()
    with pytest.raises(iip3.SimError, match="not a whole number of periods"):
        iip3.two_tone(t, cubic_output(t, 0.01, 0.9, -40.0), F1, F2 + 30e6, WINDOW)


def test_a_value_that_is_not_a_number_fails(iip3):
    t = sim_grid()
    v = cubic_output(t, 0.01, 0.9, -40.0)
    v[100] = float("nan")
    with pytest.raises(iip3.SimError, match="not a number"):
        iip3.two_tone(t, v, F1, F2, WINDOW)


def test_a_linear_sweep_has_no_im3_over_the_floor(iip3):
    rows = sweep_of(iip3, lambda t, amp: cubic_output(t, amp, 0.9, 0.0))
    with pytest.raises(iip3.SimError, match="over the numerical floor at 0 of 4 levels"):
        iip3.intercept(LEVELS, [x.a1 for x in rows], [x.im1 for x in rows], [x.floor for x in rows])


def test_im3_in_the_floor_at_two_levels_fails(iip3):
    def output(t, amp):
        return tones_and_products(t, amp, amp, 20 * amp ** 3, 20 * amp ** 3, noise=2e-8)

    levels = (-75.0, -70.0, -55.0, -50.0)
    rows = sweep_of(iip3, output, levels=levels)
    with pytest.raises(iip3.SimError, match="at 2 of 4 levels"):
        iip3.intercept(levels, [x.a1 for x in rows], [x.im1 for x in rows], [x.floor for x in rows])


def test_lists_of_unequal_length_fail(iip3):
    with pytest.raises(iip3.SimError, match="differ in length"):
        iip3.intercept(LEVELS, [1e-3] * 4, [1e-6] * 3, [1e-12] * 4)
