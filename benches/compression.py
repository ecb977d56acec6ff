#-----------------------------------------------------------------------------------------------
# compression.py          input 1 dB compression at the trimmed code
#-----------------------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tsura_bench import (SimError, figure, log, macro_deck, main, read_columns,  # noqa: E402
                         run_ngspice, run_dir, trimmed)

POWERS_DBM = [-36 + 2 * i for i in range(19)]     # -36 to 0 dBm in 2 dB steps; -36 dBm is small-signal;
                                                  # the sweep stops at the first power 1 dB down
SETTLE_PERIODS = 45                               # about 3 ns at 15 GHz: the ring (tau < 0.5 ns) dies
WINDOW_PERIODS = 15


def emf_peak(p_dbm: float) -> float:
    return math.sqrt(8 * 100 * 1e-3 * 10 ** (p_dbm / 10))


def deck(code: int, f0: float, i: int) -> str:
    """One power of the sweep, POWERS_DBM[i]: one run a power, so that the sweep can stop."""
    period = 1 / f0
    t_end = SETTLE_PERIODS * period
    ports = ["Vsp sp 0 dc 0 sin(0 {amp/2} " + f"{f0:.6g})",
             "Vsn sn 0 dc 0 sin(0 {-amp/2} " + f"{f0:.6g})"]
    control = ["save v(outp) v(outn)", "option method=trap",
               f"tran 0.5p {t_end:.6g} 0 {period / 40:.4g}",
               "let vo = v(outp)-v(outn)", f"wrdata out_{i}.txt vo"]
    return macro_deck(f"Tsura compression at code {code}, {f0 / 1e9:.3f} GHz, {POWERS_DBM[i]} dBm", ports,
                      control, code=code, extra=[f".param amp={emf_peak(POWERS_DBM[i]):.6g}"])


def fundamental(t, v, f0):
    t_end = t[-1]
    t0 = t_end - WINDOW_PERIODS / f0
    w = 2 * math.pi * f0
    a = b = 0.0
    pts = [(ti, vi) for ti, vi in zip(t, v) if ti >= t0]
    if len(pts) < 10 * WINDOW_PERIODS:
        raise SimError("too few time points in the window")
    for (ta, va), (tb, vb) in zip(pts, pts[1:]):
        h = tb - ta
        a += 0.5 * h * (va * math.cos(w * ta) + vb * math.cos(w * tb))
        b += 0.5 * h * (va * math.sin(w * ta) + vb * math.sin(w * tb))
    span = pts[-1][0] - pts[0][0]
    return 2 * math.hypot(a, b) / span


def body():
    bands, r = trimmed()
    f0 = bands[r.code].f0
    gains = []
    for i, p in enumerate(POWERS_DBM):
        run_ngspice(deck(r.code, f0, i), f"compression_{i}")
        _, (t, vo) = read_columns(run_dir() / f"out_{i}.txt")
        g = 20 * math.log10(2 * fundamental(t, vo, f0) / emf_peak(p))
        gains.append(g)
        log(f"  {p:6.1f} dBm: |S21| of the fundamental {g:7.3f} dB")
        ref = gains[0]
        if i > 0 and g <= ref - 1.0:
            p0, p1, g0 = POWERS_DBM[i - 1], p, gains[i - 1]
            figure("p1db_dbm", p0 + (ref - 1.0 - g0) * (p1 - p0) / (g - g0))
            return
    log(f"the gain has not fallen by 1 dB at {POWERS_DBM[-1]} dBm: printing that power as a lower bound")
    figure("p1db_dbm", POWERS_DBM[-1])


if __name__ == "__main__":
    main(body)
