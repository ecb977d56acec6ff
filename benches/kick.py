"""Bench kick (command): row 5's kick and reference start, and row 6's per-sample pass.

1. The trim sweep (one ngspice run, all 32 codes, as the trim bench) and the trim procedure.
2. A transient of the whole macro at min(code + 2, 31) from its operating point (trap, tmax 2 ps:
   trap does not damp numerically, design-review R3): a 1 mV differential step of the port source
   with a 10 ps edge at KICK_AT.  For each resonator, vd = x1p - x1n and x2p - x2n, taken about
   vd0, its mean over the quiet window before the kick:
     - pre:   peak |vd - vd0| before the kick; above QUIET the run was not at rest: fail;
     - early: peak over 8 to 10 ns after the kick, when the kick's own ring (tau about 0.1 to 0.5 ns)
              has died; late: peak over 18 to 20 ns after it (issue 4, case 1: a ratio that holds
              the kick's first response would pass a mode still growing);
     - decay = 20 log10(max(late, FLOOR) / max(early, FLOOR)): amplitudes under FLOOR count as
              decayed, so a circuit that has rung out reads 0 dB;
     - latch: the end must lie within 1 mV of vd0 (a peak of 1 mV or more over the late window
              fails), so an oscillation already running or a latch cannot pass as "no growth".
   A failing pre-kick or latch check prints decay_db = 20 log10(worst / FLOOR) > 0.
   decay_db is the worse resonator's.
3. The reference's supply ramp: benches/startup.sp run on tsura_bias alone (a separate run: the
   HBTs' self-heating model stalls in a ramp of the whole macro, design-review R3); tsura_bias is
   its first instance, as it is the macro's, so it draws the same mismatch.
Issue 4, case 2: every run prints one mismatch draw of the reference and the sweep and kick print
one of pair A; the bench fails when a draw differs between runs of the sample.

Prints decay_db (as printed: negative or zero is a decay), s21_db and code (the trimmed code's),
iref_ratio (the ramp's), and pass: 1 when the trimmed code meets rows 2 and 5 (|S21| at f0 within
-3 to +1 dB, decay_db <= 0, 0.9 <= iref_ratio <= 1.1).  On a failed trim it prints pass = 0, kicks
code 31 and exits 0 (design-review R5); it exits non-zero only when a simulation fails.
"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tsura_bench import (ROOT, SimError, TrimError, env, figure, log, macro_deck, main,  # noqa: E402
                         printed, read_columns, run_dir, run_ngspice, run_trim, trim_sweep)

KICK_AT = 2e-9          # the kick's time; 0.5 ns to KICK_AT is the quiet window
WINDOWS = ((8e-9, 10e-9), (18e-9, 20e-9))   # early and late, after the kick
T_END = KICK_AT + 20e-9
FLOOR = 1e-9            # V: amplitudes below count as decayed: 1e-6 of the kick, and some 1e4
                        # above the numerical rest level (0.2 pV before the kick, kick bench, tt)
QUIET = 1e-7            # V: more before the kick means the run was not at rest
LATCH = 1e-3            # V: the end must lie within 1 mV of the operating point
S21_MIN, S21_MAX = -3.0, 1.0        # row 2
IREF_MIN, IREF_MAX = 0.9, 1.1       # row 5, reference_starts

# One mismatch draw of the reference (the first device of tsura_bias) and one of pair A.
BIAS_DRAW = "@n.xdut.xbias.xm1.nsg13_lv_nmos[delvto]"
PAIR_DRAW = "@q.xdut.xcore.xa.xq1.qnpn13g2[area]"
STARTUP_BIAS_DRAW = "@n.xb.xm1.nsg13_lv_nmos[delvto]"


def kick_deck(code: int) -> str:
    tk, te = KICK_AT, KICK_AT + 10e-12
    ports = [f"Vsp sp 0 dc 0 pwl(0 0 {tk:g} 0 {te:g} 0.5m)",
             f"Vsn sn 0 dc 0 pwl(0 0 {tk:g} 0 {te:g} -0.5m)"]
    control = [
        "option method=trap",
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


def ramp_run():
    """benches/startup.sp on tsura_bias alone, with this sample's header; returns (ratio, draw)."""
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
    """Issue 4, case 2: one draw, identical in every run of the sample."""
    if any(not r for r in runs):
        raise SimError(f"the mismatch draw {name} was not printed by every run")
    vals = [v for r in runs for v in r]
    if max(vals) != min(vals):
        raise SimError(f"the mismatch draw {name} differs between runs of one sample: {vals}")
    return vals[0]


def kick_run(code: int):
    """The kick transient at one code; returns the worse resonator's decay_db and the run's log."""
    text = run_ngspice(kick_deck(code), "kick")
    _, (t, vd1, vd2) = read_columns(run_dir() / "kick.txt")
    log("resonator 1 (x1p - x1n):")
    d1 = decay_of(t, vd1)
    log("resonator 2 (x2p - x2n):")
    d2 = decay_of(t, vd2)
    return max(d1, d2), text


def body(args=()):
    if len(args) == 2 and args[0] == "--code":
        # bench kick31: the kick alone at a fixed code (code-31 stability, design-review R1)
        figure("decay_db", kick_run(int(args[1]))[0])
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

    decay, kick_log = kick_run(kicked)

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
    figure("pass", 1 if ok else 0)


if __name__ == "__main__":
    main(lambda: body(sys.argv[1:]))
