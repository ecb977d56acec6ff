#-----------------------------------------------------------------------------------------------
# kick.py                 kick decay, ring Q and reference start
#-----------------------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tsura_bench import (ROOT, SimError, TrimError, env, figure, log, macro_deck, main,  # noqa: E402
                         printed, read_columns, run_dir, run_ngspice, run_trim, trim_sweep)

KICK_AT = 2e-9          # the kick's time; 0.5 ns to KICK_AT is the quiet window
EDGE = 10e-12           # the kick's rise time
WINDOWS = ((8e-9, 10e-9), (18e-9, 20e-9))   # early and late, after the kick: past the 15 GHz ring
T_END = KICK_AT + 20e-9
FLOOR = 1e-9            # V: amplitudes below count as decayed: 1e-6 of the kick, and some 1e4
                        # above the numerical rest level (0.2 pV before the kick, kick bench, tt)
QUIET = 1e-7            # V: more before the kick means the run was not at rest
LATCH = 1e-3            # V: the end must lie within 1 mV of the operating point
S21_MIN, S21_MAX = -3.0, 1.0        # row 2
IREF_MIN, IREF_MAX = 0.9, 1.1       # row 5, reference_starts
RING_FROM = 0.1e-9      # the ring's envelope fit: from this long after the kick's edge
RING_SPAN = 3e-9        # for at most this long
RING_DROP = 1e-2        # and while the envelope stays above this share of its first value
RING_BAND = (8e9, 25e9) # where the ring's frequency is looked for
RING_STEP = 0.05e9

# one mismatch draw of the reference and one of pair A
BIAS_DRAW = "@n.xdut.xbias.xm1.nsg13_lv_nmos[delvto]"
PAIR_DRAW = "@q.xdut.xcore.xa_xq1.qnpn13g2[area]"           # the extracted core's name
STARTUP_BIAS_DRAW = "@n.xb.xm1.nsg13_lv_nmos[delvto]"


def kick_deck(code: int) -> str:
    tk, te = KICK_AT, KICK_AT + EDGE
    ports = [f"Vsp sp 0 dc 0 pwl(0 0 {tk:g} 0 {te:g} 0.5m)",
             f"Vsn sn 0 dc 0 pwl(0 0 {tk:g} 0 {te:g} -0.5m)"]
    control = [
        "option method=trap vntol=1e-10",    # 1 uV of vntol left samples ringing off their op
        "save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)",
        f"tran 1p {T_END:g} 0 2p",
        f"print {BIAS_DRAW}",
        f"print {PAIR_DRAW}",
        "let vd1 = v(xdut.x1p)-v(xdut.x1n)",
        "let vd2 = v(xdut.x2p)-v(xdut.x2n)",
        "wrdata kick.txt vd1 vd2",
    ]
    return macro_deck(f"Tsura kick at code {code}", ports, control, code=code)


def peak(t, v, t0, t1, ref):
    vals = [abs(x - ref) for ti, x in zip(t, v) if t0 <= ti <= t1]
    if not vals:
        raise SimError(f"no time points between {t0:g} and {t1:g} s")
    return max(vals)


def decay_of(t, v) -> float:
    quiet = [x for ti, x in zip(t, v) if 0.5e-9 <= ti <= KICK_AT]
    if not quiet:
        raise SimError("no time points in the quiet window")
    vd0 = sum(quiet) / len(quiet)
    pre = peak(t, v, 0.5e-9, KICK_AT, vd0)
    early = peak(t, v, KICK_AT + WINDOWS[0][0], KICK_AT + WINDOWS[0][1], vd0)
    late = peak(t, v, KICK_AT + WINDOWS[1][0], KICK_AT + WINDOWS[1][1], vd0)
    end = abs(v[-1] - vd0)
    log(f"  vd0 {vd0 * 1e3:.3f} mV, pre {pre * 1e6:.3g} uV, early {early * 1e6:.3g} uV, "
        f"late {late * 1e6:.3g} uV, end {end * 1e6:.3g} uV")
    if pre > QUIET or late >= LATCH or end >= LATCH:
        worst = max(pre, late, end)
        log("  not at rest before the kick, or not back within 1 mV at the end (latch/oscillation)")
        return 20 * math.log10(worst / FLOOR)
    return 20 * math.log10(max(late, FLOOR) / max(early, FLOOR))


def resample(t, v, t0, dt, n):
    """v on the grid t0 + k dt, k < n, linear between the simulator's points."""
    out, j = [], 0
    for k in range(n):
        x = t0 + k * dt
        while j < len(t) - 2 and t[j + 1] < x:
            j += 1
        h = t[j + 1] - t[j]
        out.append(v[j] + (v[j + 1] - v[j]) * (x - t[j]) / h if h > 0 else v[j])
    return out


def ring_of(t, v):
    """The ring just after the kick: (frequency, loaded Q, envelope time constant).

    The frequency is the peak of a Hann-windowed DFT between RING_BAND's ends. Less its moving
    average over one period (the slow settling under the ring), demodulated at that frequency and
    averaged over one period, vd gives the ring's envelope; a least-squares line through its
    logarithm gives the rate s, and Q = pi f / s. A growing ring gives a negative Q and tau.
    """
    dt = 1e-12
    t0 = KICK_AT + EDGE + RING_FROM
    if t[-1] < t0 + RING_SPAN:
        raise SimError("the run ends before the ring's window")
    n = int(RING_SPAN / dt)
    x = resample(t, v, t0, dt, n)
    mean = sum(x) / n
    x = [xi - mean for xi in x]
    hann = [0.5 - 0.5 * math.cos(2 * math.pi * k / (n - 1)) for k in range(n)]

    def power(f):
        w = 2 * math.pi * f * dt
        re = sum(h * xi * math.cos(w * k) for k, (h, xi) in enumerate(zip(hann, x)))
        im = sum(h * xi * math.sin(w * k) for k, (h, xi) in enumerate(zip(hann, x)))
        return re * re + im * im

    grid = [RING_BAND[0] + i * RING_STEP for i in range(int((RING_BAND[1] - RING_BAND[0]) / RING_STEP) + 1)]
    p = [power(f) for f in grid]
    i = max(range(len(grid)), key=lambda k: p[k])
    if not 2 <= i <= len(grid) - 3:
        raise SimError(f"no ring between {RING_BAND[0] / 1e9:g} and {RING_BAND[1] / 1e9:g} GHz after the kick")
    den = p[i - 1] - 2 * p[i] + p[i + 1]
    freq = grid[i] + (0.5 * (p[i - 1] - p[i + 1]) / den * RING_STEP if den else 0.0)

    m = round(1 / (freq * dt))                      # one period, in samples
    dt = 1 / (freq * m)                             # a whole period on the grid
    x = resample(t, v, t0, dt, n)
    slow = [sum(x[k:k + m]) / m for k in range(n - m)]            # the settling under the ring
    x = [x[k + m // 2] - slow[k] for k in range(n - m)]
    w = 2 * math.pi / m
    zr = [xi * math.cos(w * k) for k, xi in enumerate(x)]
    zi = [xi * math.sin(w * k) for k, xi in enumerate(x)]
    env = []
    sr, si = sum(zr[:m]), sum(zi[:m])
    for k in range(len(x) - m):
        env.append((t0 + (k + m - 1) * dt, 2 * math.hypot(sr, si) / m))
        sr += zr[k + m] - zr[k]
        si += zi[k + m] - zi[k]
    keep = []
    for te, a in env:
        if a < RING_DROP * env[0][1] or a < 10 * FLOOR:
            break
        keep.append((te, a))
    if len(keep) < 3 * m:
        raise SimError("the ring died within three periods: no envelope to fit")
    nk = len(keep)
    mx = sum(te for te, _ in keep) / nk
    my = sum(math.log(a) for _, a in keep) / nk
    sxx = sum((te - mx) ** 2 for te, _ in keep)
    rate = -sum((te - mx) * (math.log(a) - my) for te, a in keep) / sxx
    if rate == 0:
        raise SimError("the ring's envelope is flat: no time constant")
    return freq, math.pi * freq / rate, 1 / rate


def ramp_run():
    """benches/startup.sp on tsura_bias alone, with this sample's header: (ratio, draw)."""
    deck = (ROOT / "benches" / "startup.sp").read_text().split("\n")
    body = []
    for line in deck[1:]:                       # the deck's title line is replaced
        if line.strip().lower() == ".endc":     # after its runs: instance values are set by then
            body.append(f"print {STARTUP_BIAS_DRAW}")
        body.append(line)
    text = "\n".join([
        "* Tsura kick bench: the reference's supply ramp (benches/startup.sp)",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
        *body])
    out = run_ngspice(text, "ramp")
    ratios = printed(out, "iref_ratio")
    if len(ratios) != 1:
        raise SimError(f"the ramp run printed {len(ratios)} values of iref_ratio")
    return ratios[0], printed(out, STARTUP_BIAS_DRAW)


def same(name, *runs):
    """One draw, identical in every run of the sample."""
    if any(not r for r in runs):
        raise SimError(f"the mismatch draw {name} was not printed by every run")
    vals = [v for r in runs for v in r]
    if max(vals) != min(vals):
        raise SimError(f"the mismatch draw {name} differs between runs of one sample: {vals}")
    return vals[0]


def kick_run(code: int):
    """The kick at one code: the worse resonator's decay_db and ring (Q, tau, f), and the log."""
    text = run_ngspice(kick_deck(code), "kick")
    _, (t, vd1, vd2) = read_columns(run_dir() / "kick.txt")
    decays, rings = [], []
    for name, vd in (("resonator 1 (x1p - x1n)", vd1), ("resonator 2 (x2p - x2n)", vd2)):
        log(name + ":")
        decays.append(decay_of(t, vd))
        try:
            f, q, tau = ring_of(t, vd)
        except SimError as e:
            if decays[-1] <= 0:
                raise
            log(f"  ring not fitted, and not needed: the kick already fails ({e})")
            continue
        log(f"  ring {f / 1e9:.2f} GHz, loaded Q {q:.3g}, envelope time constant {tau * 1e9:.3g} ns")
        rings.append((q, tau, f))
    worst = max(rings, key=lambda r: (r[0] < 0, abs(r[0]))) if rings else None
    return max(decays), worst, text


def ring_figures(ring):
    if ring is None:
        log("no ring figures: neither resonator's ring was fitted")
        return
    q, tau, f = ring
    figure("ring_q", q)
    figure("ring_tau_ns", tau * 1e9)
    figure("ring_ghz", f / 1e9)


def body(args=()):
    if len(args) == 2 and args[0] == "--code":
        decay, ring, _ = kick_run(int(args[1]))            # the kick alone at a fixed code
        figure("decay_db", decay)
        ring_figures(ring)
        return
    if args:
        raise SimError(f"usage: kick.py [--code N], not {list(args)}")
    bands, sweep_log = trim_sweep(probes=[BIAS_DRAW, PAIR_DRAW])
    try:
        r = run_trim(bands)
        trimmed = r.code
        gain = bands[trimmed].gain_db
        kicked = min(trimmed + 2, 31)
        log(f"trimmed code {trimmed}, |S21| at f0 {gain:.2f} dB; kicking code {kicked}")
    except TrimError as e:
        trimmed, gain, kicked = None, None, 31
        log(f"the trim failed ({e}): pass = 0; kicking code 31")

    decay, ring, kick_log = kick_run(kicked)

    ratio, ramp_draw = ramp_run()
    bias = same("of the reference", printed(sweep_log, BIAS_DRAW), printed(kick_log, BIAS_DRAW), ramp_draw)
    pair = same("of pair A", printed(sweep_log, PAIR_DRAW), printed(kick_log, PAIR_DRAW))
    log(f"mismatch draws, identical in every run: reference {bias:.6g}, pair A {pair:.6g}")

    ok = (trimmed is not None and S21_MIN <= gain <= S21_MAX and decay <= 0.0
          and IREF_MIN <= ratio <= IREF_MAX)
    figure("decay_db", decay)
    if trimmed is not None:
        figure("s21_db", gain)
        figure("code", trimmed)
    figure("iref_ratio", ratio)
    ring_figures(ring)
    figure("pass", 1 if ok else 0)


if __name__ == "__main__":
    main(lambda: body(sys.argv[1:]))
