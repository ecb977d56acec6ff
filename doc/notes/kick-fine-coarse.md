# The kick judges the ring: a fine run and a coarse run

## What failed

The kick bench judged each resonator by vd's peaks over 8 to 10 ns and 18 to 20 ns after the kick,
against vd0 taken before it, and failed a run that moved by more than 0.1 uV before the kick. Both
numbers lay far under the kick. The 15 GHz ring (time constant about 0.2 ns) has died 40 time
constants before the first window, so the windows read the operating point's error and the N
island's slow settling: every termination case at tt read -11.15 to -11.17 dB, and the figure was a
no-growth gate with no margin in it. On a second draw of 40 mismatch samples at ss_cold, samples
failed on the rest check alone: their operating point's own error left a ring of about 25 uV at
t = 0 that still moved vd by 0.7 to 1.9 uV after 0.5 ns, against a kick whose response is 840 uV,
and a sample's verdict stood on the simulator's convergence, not on the circuit.

## Fix

Two transient runs of each kick from the same operating point, each its own ngspice run, both with
trap and vntol 1e-10 V (`benches/kick.py`, the constants at its top):

- a fine run to 1.6 ns after the kick with a 2 ps step. The ring is vd less its moving average
  over one period of the ring (the settling and slow modes under it); decay_db is its peak over 1.0
  to 1.2 ns after the edge over its peak over 0.1 to 0.3 ns, with late values under 1e-4 of early
  counted as rung out (-80 dB). The envelope's fit prints loaded Q, time constant and dB per ns;
- a coarse run to 40 ns after the kick with a 20 ps step, for what the ring cannot show: growth
  (vd's swing about its least-squares line over 30 to 40 ns against 10 to 20 ns, above 1e-4 of the
  kick's response), latch (within 1 mV of the operating point late and at the end) and a return to
  rest (the late mean within 1 % of the response);
- rest before the kick is judged in the fine run: at most 1 % of the response, the peak of
  |vd - vd0| over 1 ns after the kick.

A failed check prints how far it went past its limit, in dB, which is positive.
`tests/test_kick_bench.py` checks the verdict on synthetic records: a growing ring, a mode growing
under a faster ring, a slowly growing 1.2 GHz mode, a real pole that runs away, a latch, an
oscillation already running, a run not at rest, a run that drifts away, all failing; a decaying ring
with the operating point's ring and settling under it passes with the same figure as without them.

## Three traps met on the way

1. Two `tran` commands in one ngspice session: the second ran about three times slower than alone
   (29 s against 8 s for the coarse run at tt), and with the coarse run first, the fine run after
   it crashed ngspice (segmentation fault). Each run is therefore a deck of its own; both print the
   sample's mismatch draws, and the bench fails when they differ.
2. The coarse run's quiet window. In the first run of the second draw (seed 1, 40 samples, ss_cold)
   samples 10009 and 10030 failed the rest check at +4.6 and +4.3 dB: in the coarse run the
   operating point's error rang 15 uV before the kick, against 1.9 uV in the fine run of the same
   sample. At a 20 ps step (3 points a period at 15.5 GHz) trap resolves that ring poorly and lets
   it die at about half its rate. Rest before the kick, and vd0, now come from the fine run alone.
3. The trim sweep cost more than both kick runs: `alterparam` and `reset` rebuilt the circuit for
   each of the 32 codes (41 s of 58 s for the whole kick bench at tt). The sweep now sets the code
   pins with `alter vcN dc = level*bit`, `level` read from the supply source; |S21| of all 32 codes
   is identical to the last digit written, and the sweep takes 18 s.

## Figures

The kick bench at tt (extracted core, bias and resonator as schematics, cells of f505b06): the
whole bench, sweep, both runs and the reference's ramp, in 31 s on a quiet machine, where the
former bench took about 90 s a sample (33 s of sweep, 55 s of kick) in a 40-sample run on 8 cores;
decay_db -37.3 dB (the ring falls 37 dB in 0.9 ns), loaded Q 10.2 at 15.8 GHz, -42 dB/ns; the trim
bench's figures unchanged (code 14, 14.999 GHz, -1.1913 dB, 18.97 %, 34.60 dB). Bench
terminations_in at tt: each case now reads its own ring, -16.2 dB (150 fF, loaded Q 25) to -29.4 dB
(1 nH, Q 11), where the former windows read -11.15 dB for every case.

The second draw, `signoff sim signoff/tsura.toml kick startup --corner ss_cold --samples 40
--seed 1` on the same cells: all 40 samples pass rows 5 and 6 (trim_yield 40 of 40), decay_db
-42.1 to -39.7 dB, trimmed codes 17 to 19, |S21| at f0 -1.18 to -1.00 dB, the worst ring loaded Q
9.19 (ring time constant 0.181 to 0.188 ns), iref_ratio 1. Three samples moved before the kick by
0.72, 1.78 and 1.86 uV at resonator 1 (10036, 10030, 10009), where 1 % of the response is
8.7 uV, and by about 1 uV at resonator 2, where it is 3.4 uV;
the others by 1e-5 uV or less. The run took 1384 CPU-seconds for 41 kick and 41 startup runs.
