# The kick must start at rest: reltol of the kick's transient

## What failed

In the CI run on a clean clone of commit bf14ed2, row kick_decays_mismatch failed on one of the 40
samples at ss_cold: sample 7 printed decay_db = +72.8 dB and pass = 0. Its 15 GHz ring after the
kick was ordinary (loaded Q 8.8). The run failed the bench's rest check: before the kick, vd moved
by 4.4 uV (resonator 1) and 2.6 uV (resonator 2) against the 0.1 uV allowed, where the other 39
samples moved by 1e-5 uV or less.

## Cause

The transient of that sample did not start at rest. With the header's reltol of 1e-4, its first
step off the operating point left about 6 uV of 15 GHz ring, decaying with the ring's time constant
of 0.18 ns (-5.9 uV at 0.1 ns, -2.6 uV at 0.5 ns, 0.004 uV at 2 ns), and under it a settling of
about 0.1 uV with a time constant near 10 ns, the N island's (kick.txt of that sample).

A first fix moved the kick to 4 ns and the quiet window to 2.5 to 4 ns. It passed the rest check
(0.048 uV), but the slow settling still ran through the early and late windows, measured against a
vd0 taken while it settled: late 0.076 uV against early 0.046 uV, decay_db +4.4 dB, pass = 0
(bench kick.py run by hand on that sample's header and netlist). It was not kept.

## Fix

The kick's transient runs with reltol 1e-6 (`option method=trap reltol=1e-6` in the kick's and
the terminations bench's decks). On sample 7 it then starts at rest (pre 3e-8 uV), and decay_db is
-9.7 dB (early 0.021 uV, late 0.0068 uV), with the same ring, in 31 s against 40 s before (bench
kick.py run by hand on that sample's header and netlist, ss_cold). The windows, the 0.1 uV rest
limit and the 1 mV latch limit are unchanged.
