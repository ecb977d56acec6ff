#-----------------------------------------------------------------------------------------------
# iip3.py                 in-band and out-of-band IIP3 at the trimmed code
#-----------------------------------------------------------------------------------------------
import math
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Optional, Sequence

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tsura_bench import (SimError, figure, log, macro_deck, main, read_columns,  # noqa: E402
                         read_sweep, run_dir, run_ngspice, trimmed)

R_DIFF = 100.0              # ohm, differential source and load
SETTLE = 4e-9               # eight time constants of the 15 GHz ring (under 0.5 ns at tt)
STEPS_PER_PERIOD = 40       # tmax and the DFT's sample step: a period of the highest tone / 40
MIN_POINTS_PER_PERIOD = 20  # fewer simulator points in the window void it

# in band: f0 - 50 MHz and f0 + 50 MHz on a 100 MHz grid, one period of the spacing a window
INBAND_SPACING = 100e6
INBAND_GRID = 100e6
INBAND_WINDOW = 10e-9
INBAND_DBM = (-50.0, -45.0, -40.0, -35.0)   # per tone: the two tones' peak lies 6 dB higher, and
                                            # -35 dBm stays 10 dB under the input P1dB (-19 dBm)

# The out-of-band tones sit 4 and 8 GHz above f0, so that 2 f1 - f2 falls on f0. The first lies
# some 2.5 GHz above the upper 3 dB edge and 19 dB down (iip3, tt), well clear of the band, as the
# 5.6 and 6.2 GHz tones lie above the 5.03 GHz band in "A Q-enhanced coupled-resonator bandpass
# filter at 5 GHz in 0.13 um CMOS", Section IV. f0 is taken on a 500 MHz grid, so that a 4 ns
# window holds whole periods of every product and the bins between them stay free for the floor.
# The filter rejects both tones: the levels start 15 dB higher than in band.
OUTBAND_OFFSETS = (4e9, 8e9)
OUTBAND_GRID = 500e6
OUTBAND_WINDOW = 4e-9
OUTBAND_DBM = (-35.0, -30.0, -25.0, -20.0)

ORDER = 9                   # products up to this order are kept out of the floor
FLOOR_TOP = 2.0             # the floor: bins up to twice the highest tone
FLOOR_BINS = 10             # at least this many
FLOOR_MARGIN = 10.0         # IM3 must stand 20 dB over the floor
ROUNDOFF = 1e-12            # the floor is never taken below this share of the largest bin
MIN_LEVELS = 3              # levels with IM3 over the floor, for the lines
SLOPE_TOL = 0.3             # an IM3 slope farther than this from 3 is reported


# -----------------------------------------------------------------------------------------------
# powers and tones

def emf_peak(p_dbm: float) -> float:
    """Differential EMF amplitude of one tone with this available power into 100 ohm."""
    return math.sqrt(8 * R_DIFF * 1e-3 * 10 ** (p_dbm / 10))


def out_dbm(v_peak: float) -> float:
    """Power of a differential output amplitude in the 100-ohm load."""
    return 10 * math.log10(v_peak ** 2 / (2 * R_DIFF) / 1e-3)


def on_grid(f: float, grid: float) -> float:
    return round(f / grid) * grid


def inband_tones(f0: float):
    f1 = on_grid(f0 - INBAND_SPACING / 2, INBAND_GRID)
    return f1, f1 + INBAND_SPACING


def outband_tones(f0: float):
    fc = on_grid(f0, OUTBAND_GRID)
    return fc + OUTBAND_OFFSETS[0], fc + OUTBAND_OFFSETS[1]


# -----------------------------------------------------------------------------------------------
# waveforms to amplitudes

def resample(t, v, x):
    """v at the times x, by the cubic through the four simulator points around each."""
    j = np.clip(np.searchsorted(t, x) - 2, 0, len(t) - 4)
    y = np.zeros_like(x)
    for a in range(4):
        w = np.ones_like(x)
        for b in range(4):
            if a != b:
                w *= (x - t[j + b]) / (t[j + a] - t[j + b])
        y += w * v[j + a]
    return y


def spectrum(t: Sequence[float], v: Sequence[float], f_top: float, window: float):
    """Amplitude of each bin k / window of v over the run's last `window` seconds.

    The simulator's points are resampled onto a uniform grid of STEPS_PER_PERIOD points a period
    of f_top, the highest tone, and the DFT's bins are exact for every product on the grid.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 4:
        raise SimError("the waveform has no usable time points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SimError("the waveform holds a value that is not a number")
    if np.any(np.diff(t) <= 0):
        raise SimError("the waveform's time points do not rise")
    t0 = t[-1] - window
    if t0 < t[0]:
        raise SimError(f"the run lasts {(t[-1] - t[0]) * 1e9:.3g} ns, "
                       f"less than the {window * 1e9:.3g} ns window")
    inside = int(np.count_nonzero(t >= t0 - 1e-6 * window))
    need = MIN_POINTS_PER_PERIOD * window * f_top
    if inside < need:
        raise SimError(f"{inside} time points in the window, fewer than {need:.0f} "
                       f"({MIN_POINTS_PER_PERIOD} a period of {f_top / 1e9:.3g} GHz)")
    n = int(math.ceil(STEPS_PER_PERIOD * window * f_top))
    y = resample(t, v, t0 + window * np.arange(n) / n)
    return 2 * np.abs(np.fft.rfft(y)) / n


def bin_of(f: float, window: float, size: int) -> int:
    k = f * window
    if abs(k - round(k)) > 1e-6:
        raise SimError(f"{f / 1e9:.6g} GHz is not a whole number of periods in the window")
    k = int(round(k))
    if not 0 < k < size:
        raise SimError(f"{f / 1e9:.6g} GHz lies outside the spectrum")
    return k


def products(f1: float, f2: float, order: int = ORDER):
    """|m f1 + n f2| for |m| + |n| up to order."""
    return {abs(m * f1 + n * f2) for m in range(-order, order + 1)
            for n in range(-order, order + 1) if abs(m) + abs(n) <= order}


def floor_of(amps, f1: float, f2: float, window: float) -> float:
    """The numerical floor: the median of the bins up to FLOOR_TOP times the highest tone that lie
    off every product up to ORDER."""
    busy = set()
    for p in products(f1, f2):
        k = int(round(p * window))
        busy.update((k - 1, k, k + 1))
    top = min(len(amps), int(round(FLOOR_TOP * max(f1, f2) * window)) + 1)
    free = [amps[k] for k in range(1, top) if k not in busy]
    if len(free) < FLOOR_BINS:
        raise SimError(f"{len(free)} bins free of products, fewer than {FLOOR_BINS}")
    return max(float(np.median(free)), ROUNDOFF * float(np.max(amps)))


@dataclass(frozen=True)
class TwoTone:
    """Output amplitudes of one level: the tones, their IM3 products and the floor."""
    a1: float
    a2: float
    im1: float              # at 2 f1 - f2, beside f1
    im2: float              # at 2 f2 - f1, beside f2
    floor: float


def two_tone(t, v, f1: float, f2: float, window: float) -> TwoTone:
    if not (f1 > 0 and f2 > 0 and f1 != f2):
        raise SimError(f"two distinct tones are needed, not {f1:g} and {f2:g} Hz")
    amps = spectrum(t, v, max(f1, f2), window)
    size = len(amps)

    def at(f):
        return float(amps[bin_of(f, window, size)])

    return TwoTone(a1=at(f1), a2=at(f2), im1=at(2 * f1 - f2), im2=at(2 * f2 - f1),
                   floor=floor_of(amps, f1, f2, window))


# -----------------------------------------------------------------------------------------------
# amplitudes to IIP3

@dataclass(frozen=True)
class Intercept:
    iip3_dbm: float
    gain_db: float          # the 1:1 line: the tone's output over its input
    ref_gain_db: float      # the gain that refers IM3 to the input
    slope_tone: float       # fitted slopes
    slope_im3: float
    levels: int             # levels over the floor, used for the lines


def intercept(p_in: Sequence[float], tone: Sequence[float], im3: Sequence[float],
              floor: Sequence[float], ref_gain_db: Optional[float] = None) -> Intercept:
    """IIP3 from the available input power per tone (dBm) and the output amplitudes of a tone and
    of its IM3 product at each level, with the numerical floor of each level.

    The 1:1 line of the tone and the 3:1 line of IM3 are fitted with their slopes fixed, and they
    meet at IIP3. With ref_gain_db the IM3 line is referred to the input by that gain instead of the
    tone's own (an out-of-band tone, whose product falls in band).
    """
    if not len(p_in) == len(tone) == len(im3) == len(floor):
        raise SimError("the power sweep's lists differ in length")
    keep = []
    for p, a, b, fl in zip(p_in, tone, im3, floor):
        if not (math.isfinite(a) and math.isfinite(b) and math.isfinite(fl)):
            raise SimError(f"an amplitude at {p:g} dBm is not a number")
        if b > FLOOR_MARGIN * fl and a > FLOOR_MARGIN * fl:
            keep.append((p, out_dbm(a), out_dbm(b)))
        else:
            log(f"  {p:g} dBm: IM3 {b:.3g} V is within 20 dB of the floor {fl:.3g} V; left out")
    if len(keep) < MIN_LEVELS:
        raise SimError(f"IM3 stands over the numerical floor at {len(keep)} of {len(p_in)} levels, "
                       f"fewer than {MIN_LEVELS}")
    p = np.array([k[0] for k in keep])
    pt = np.array([k[1] for k in keep])
    p3 = np.array([k[2] for k in keep])
    slope_tone = float(np.polyfit(p, pt, 1)[0])
    slope_im3 = float(np.polyfit(p, p3, 1)[0])
    gain = float(np.mean(pt - p))
    ref = gain if ref_gain_db is None else ref_gain_db
    iip3 = (ref - float(np.mean(p3 - 3 * p))) / 2
    if abs(slope_im3 - 3) > SLOPE_TOL:
        log(f"warning: the fitted IM3 slope is {slope_im3:.2f}, far from 3: IIP3 {iip3:.2f} dBm "
            "stands on levels that are not all small-signal, or on IM3 near the floor")
    return Intercept(iip3_dbm=iip3, gain_db=gain, ref_gain_db=ref, slope_tone=slope_tone,
                     slope_im3=slope_im3, levels=len(keep))


# -----------------------------------------------------------------------------------------------
# the runs: one ngspice run a tone pair, its levels by alterparam and reset

def deck(code: int, f1: float, f2: float, window: float, powers: Sequence[float], tag: str) -> str:
    tmax = 1 / (STEPS_PER_PERIOD * max(f1, f2))
    ports = ["Vsp  sp  sp2 dc 0 sin(0 {amp/2} " + f"{f1:.10g})",
             "Vsp2 sp2 0   dc 0 sin(0 {amp/2} " + f"{f2:.10g})",
             "Vsn  sn  sn2 dc 0 sin(0 {-amp/2} " + f"{f1:.10g})",
             "Vsn2 sn2 0   dc 0 sin(0 {-amp/2} " + f"{f2:.10g})"]
    control = ["save v(outp) v(outn)"]
    for i, p in enumerate(powers):
        # reset restores the header's options, so trap is set after it. trtol pins the step at
        # tmax: steps cut by the truncation-error control scatter high-order products some 20 dB
        # under IM3 (doc/notes/iip3-trim-once.md).
        control += [f"alterparam amp={emf_peak(p):.6g}", "reset",
                    "option method=trap trtol=1e4",
                    f"tran {tmax:.4g} {SETTLE + window:.6g} 0 {tmax:.4g}",
                    "let vo = v(outp)-v(outn)", f"wrdata {tag}_{i}.txt vo"]
    return macro_deck(f"Tsura two tones at code {code}, {f1 / 1e9:.4g} and {f2 / 1e9:.4g} GHz", ports,
                      control, code=code, extra=[".param amp=0.01"])


def sweep(code: int, f1: float, f2: float, window: float, powers: Sequence[float], tag: str):
    """The levels of one tone pair: a TwoTone each."""
    log(f"{tag}: {f1 / 1e9:.2f} and {f2 / 1e9:.2f} GHz, {window * 1e9:g} ns window")
    run_ngspice(deck(code, f1, f2, window, powers, tag), tag)
    out = []
    for i, p in enumerate(powers):
        _, (t, vo) = read_columns(run_dir() / f"{tag}_{i}.txt")
        r = two_tone(t, vo, f1, f2, window)
        log(f"  {p:6.1f} dBm: tones {out_dbm(r.a1):7.2f} {out_dbm(r.a2):7.2f} dBm, "
            f"IM3 {out_dbm(r.im1):7.2f} {out_dbm(r.im2):7.2f} dBm, floor {out_dbm(r.floor):7.1f} dBm")
        out.append(r)
    return out


def report(name: str, s: Intercept) -> None:
    log(f"  {name}: IIP3 {s.iip3_dbm:.2f} dBm, tone gain {s.gain_db:.3f} dB, IM3 referred by "
        f"{s.ref_gain_db:.3f} dB, slopes {s.slope_tone:.3f} and {s.slope_im3:.3f}, {s.levels} levels")


def body():
    bands, r = trimmed()
    code, f0 = r.code, bands[r.code].f0
    freqs, mags = read_sweep([code])[code]          # the trimmed code's |S21| from the sweep
    log(f"trimmed code {code}, f0 {f0 / 1e9:.4f} GHz")

    # in band: each tone with the product beside it; the lower IIP3 of the two sides is printed
    f1, f2 = inband_tones(f0)
    levels = sweep(code, f1, f2, INBAND_WINDOW, INBAND_DBM, "inband")
    floor = [x.floor for x in levels]
    low = intercept(INBAND_DBM, [x.a1 for x in levels], [x.im1 for x in levels], floor)
    high = intercept(INBAND_DBM, [x.a2 for x in levels], [x.im2 for x in levels], floor)
    report("low side", low)
    report("high side", high)
    inband = min(low, high, key=lambda s: s.iip3_dbm)
    log(f"  AC |S21| at the tones {np.interp(f1, freqs, mags):.3f} and {np.interp(f2, freqs, mags):.3f} dB")

    # out of band: the product in band is referred to the input by the AC gain at its frequency
    g1, g2 = outband_tones(f0)
    ref = float(np.interp(2 * g1 - g2, freqs, mags))
    log(f"AC |S21| at 2 f1 - f2 = {(2 * g1 - g2) / 1e9:.2f} GHz: {ref:.3f} dB")
    levels = sweep(code, g1, g2, OUTBAND_WINDOW, OUTBAND_DBM, "outband")
    outband = intercept(OUTBAND_DBM, [x.a1 for x in levels], [x.im1 for x in levels],
                        [x.floor for x in levels], ref_gain_db=ref)
    report("out of band", outband)

    figure("code", code)
    figure("iip3_inband_dbm", inband.iip3_dbm)
    figure("gain_inband_db", inband.gain_db)
    figure("slope_im3_inband", inband.slope_im3)
    figure("iip3_outband_dbm", outband.iip3_dbm)
    figure("gain_outband_im3_db", outband.ref_gain_db)
    figure("gain_outband_tone_db", outband.gain_db)
    figure("slope_im3_outband", outband.slope_im3)


if __name__ == "__main__":
    main(body)
