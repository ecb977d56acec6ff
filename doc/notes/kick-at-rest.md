# The kick must start at rest: vntol of the kick's transient

## What failed

In the CI run on a clean clone of commit bf14ed2, row kick_decays_mismatch failed on one of the 40
samples at ss_cold: sample 7 printed decay_db = +72.8 dB and pass = 0. Its 15 GHz ring after the
kick was ordinary (loaded Q 8.8). The run failed the bench's rest check: before the kick, vd moved
by 4.4 uV (resonator 1) and 2.6 uV (resonator 2) against the 0.1 uV allowed, where the other 39
samples moved by 1e-5 uV or less.

## Cause

The transient of that sample did not start at rest. Its first step off the operating point left
about 6 uV of 15 GHz ring, decaying with the ring's time constant of 0.18 ns (-5.9 uV at 0.1 ns,
-2.6 uV at 0.5 ns, 0.004 uV at 2 ns), and under it a settling of about 0.1 uV with a time constant
near 10 ns, the N island's (kick.txt of that sample). ngspice's default vntol, 1 uV, lets the
operating point stop that far from the circuit's equilibrium; the bridges between the resonators,
with the samples' offsets of about 1 mV across each pair, make that error show in some samples.

Two fixes were tried first and dropped:

1. The kick at 4 ns and the quiet window at 2.5 to 4 ns. Sample 7 then passed the rest check
   (0.048 uV), but the slow settling ran through the early and late windows, measured against a
   vd0 taken while it settled: decay_db +4.4 dB, pass = 0 (bench kick.py run by hand on that
   sample's header and netlist).
2. reltol 1e-6 for the kick's transient. Sample 7 then passed (-9.7 dB), but in the CI run on a
   clean clone of commit f11f443 sample 12 failed in the same way (+64.2 dB, 1.6 uV before the
   kick), and the sign-off's spec phase took 1480 s against 894 s.

## Fix

The kick's and the terminations' transients run with vntol 1e-10 V (`option method=trap
vntol=1e-10`), the header's reltol of 1e-4 kept. Samples 7 and 12 then start at rest (5e-6 to
9e-6 uV before the kick) and decay (-9.7 and -9.8 dB), in 32 and 34 s a run (bench kick.py run by
hand on each sample's header and netlist from the CI runs). The windows, the 0.1 uV rest limit and
the 1 mV latch limit are unchanged.
