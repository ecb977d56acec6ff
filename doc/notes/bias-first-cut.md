# tsura_bias: first cut

Block: `cells/tsura_bias.sp`, a weak-inversion beta multiplier (K = 8, rppd R = 30 squares) with a
pull-up/inverter start-up. Benches: `benches/bias_op.sp`, `benches/startup.sp`. All figures below come
from `signoff sim signoff/tsura.toml BENCH --corner C` on the schematic of `cells/tsura_bias.sp`,
unless a line names a plain ngspice run.

## Figures of the first cut

| corner | Iref (µA) | start-up current (nA) | v(nb) | v(pb) | iref_ratio | istart_ratio |
|---|---|---|---|---|---|---|
| tt | 10.08 | 36 | 0.229 | 0.711 | 1 | 0.0036 |
| ss_cold | 7.61 | 24 | 0.282 | 0.557 | 1 | 0.0032 |
| ss_hot | 10.06 | 19 | 0.228 | 0.565 | 1 | 0.0019 |
| ff_cold | 10.96 | 57 | 0.211 | 0.867 | 1 | 0.0052 |
| ff_hot | 14.25 | 46 | 0.159 | 0.871 | 1 | 0.0032 |

Iref, currents and voltages: bias_op; the two ratios: startup (`--samples 0`). With mismatch,
startup `--samples 3 --corner ss_cold` gave iref_ratio = 1 on all three samples (Iref 7.55 to
7.67 µA); `--corner tt` ran the 40-sample row too: iref_ratio = 1 on all 40, Iref 9.73 to
10.25 µA (sigma 0.11 µA). Every operating point converged directly (no gmin or source stepping in
the logs).

## Failures and their fixes

1. **The forced .op needed gmin stepping.** The first bias_op set only nb, pb and x in `.nodeset`;
   at tt, ss_cold and ff_hot the log said "Starting dynamic gmin stepping" (it completed, but the
   operating point was not reached directly). Cause: the pull-up stack's inner nodes (s1 to s3),
   r, iout and the load started far from their values. Fix: a `.nodeset` on every node of the
   cell and load; the logs of bias_op and startup at all five corners now show no stepping.

2. **Under `uic` the ramps started from the .nodeset values.** ngspice takes `.nodeset` values as
   initial conditions in a `uic` transient: the first 10 ns ramp point had v(nb) = -0.095 V and
   v(pb) = 0.156 V at vdd = 2.6 mV (plain ngspice copy of the startup deck, ff_cold), so the ramp
   began half-started and could pass a dead start-up. Fix: the nodeset values are scaled by a
   parameter `forced`, set to 0 with `alterparam` and `reset` before the ramps; the first points
   are then v(nb) = 0.3 mV, v(pb) = 1.5 mV (tt). The mismatch draw is kept across the reset
   (sample runs give the same Iref in the .op and after the ramps).

3. **The fault as first written cannot fail: the reference starts without its start-up device.** A copy with
   the `xstart` line removed (plain ngspice on the startup deck that signoff wrote) printed
   iref_ratio = 1 at tt, ss_cold and ff_hot (iref_fast = iref_slow = iref_op = 10.08, 7.61,
   14.25 µA). Cause: the loop has no stable zero-current state in this kit's models. With the loop
   broken at nb (plain ngspice, nb forced, current of xm3 over current of xm1 at the same nb), the
   ratio is 19 at nb = 40 mV and falls through 1 only at the operating point (tt, ss_cold,
   ff_hot); at nb = 0, xm2 alone already leaks 133 nA (tt) to 2.7 µA (ff_hot) through xm4, which
   xm3 copies into nb. In weak inversion this is structural: the loop gain is K or more at low
   current and 1/(1 + ln K) at the operating point, so a stable operating point implies an
   unstable zero state. A shunt that made the zero state stable would carry about
   (K - 1)·exp(-VGS1/(n·VT)) of Iref: 1.4 % at tt, about 15 % at ff_hot. Not fixed in the block.
   The start-up is kept: with nb held at 0 V (plain ngspice, tt) x rises to 1.16 V and xstart
   injects 92 µA, so it starts the loop if a leak path holds it off in silicon.
   Checked substitutes: removing `xr` makes the forced Iref 0.11 µA and the deck prints
   iref_ratio = 0 (the startup bench's guard); tying xstart's gate to vdd (start-up stuck
   on) gives iref_ratio = 1 with istart_ratio = 0.62.

4. **Supply sensitivity (open, no budget set).** Iref is 9.66, 10.08 and 10.45 µA at
   1.08, 1.20 and 1.32 V (bias_op, tt, `--at vdd=1.08,1.2,1.32`): +8.1 % over the supply range.
   Cause: xm2's drain follows vdd (pb = vdd − VSG), and only 77 mV across R sets the current; at
   fixed VGS, xm2's current rises 24 % for a 0.24 V VDS step (plain ngspice, tt). An L = 2 µm
   NMOS pair at equal W/L gave 6.8 % (plain ngspice, tt) at twice the area. A cascode on xm2
   would fix it but breaks the two-device branches of the bias headroom budget.

## Notes

- Junction areas: the kit's sg13_lv subcircuits compute as/ad/ps/pd from w and ng when as = 0,
  so the default areas are not zero.
- istart counts the pull-up stack current plus the current that reaches nb beyond xm3 (KCL at
  nb, so junction leakage into nb counts as start-up current): a conservative figure that does not
  name xstart, so it still prints with xstart removed.
- Not run: noise, PSRR, the load's effect when the DAC's input differs from w=10u l=2u.
