# The macro wired: first cut

The four leaf blocks (`cells/tsura_bias.sp`, `cells/tsura_dac.sp`, `cells/tsura_ngm.sp`,
`cells/tsura_res.sp`) wired by `cells/tsura_core.sp` and `cells/tsura.sp`, and the specification's
benches (`benches/trim_search.py`, `kick.py`, `startup.sp`, `power.sp`, `compression.py`). Each
block's own note says how it was sized. Failures met while wiring, with cause and fix:

1. **The startup bench loaded the reference with a diode the DAC no longer has.** The DAC's first
   cut replaced the first 10u/2u input diode by a low-voltage cascode input (rppd RB, a replica
   cascode and three 14u/3u units): a plain mirror lost 12 to 25 % of its tail current between
   0.6 V and 0.19 V at ss_cold (`doc/notes/dac-first-cut.md`). Fix: `benches/startup.sp` and
   `benches/bias_op.sp` load tsura_bias with a replica of that input branch, same sizes; v(iout) is
   0.44 V at tt (bias_op, tt).

2. **The kick bench compared mismatch draws printed before the analysis.** `print @q...[area]` before
   `tran` printed 0 in place of the draw, so the bench's check that every run draws the same mismatch failed on a good run
   (kick, tt). Fix: every run prints its draws after its analyses.

3. **The trim bench's file name hid the trim package.** `benches/trim.py` shadowed the package `trim`
   when the tests put `benches/` first on the path. Fix: the bench is `benches/trim_search.py`.

4. **"singular matrix" was read as a failed run.** At ss_hot the macro's operating point meets
   "Warning: singular matrix: check node xdut.xcore.xa.ea" inside dynamic gmin stepping, which then
   completes; the first sign-off run voided the trim and kick runs there. Fix: `benches/tsura_bench.py`
   fails a run on an error line, a transient fallback of the operating point, failed gmin or source
   stepping, "timestep too small" or an aborted analysis, and no longer on the warning. The trim at
   ss_hot then gives code 18, 14.72 GHz, -1.11 dB (trim, ss_hot, schematic).

5. **The compression sweep's top power stopped the transient.** At +4 dBm (1 V peak differential EMF)
   ngspice stopped with "timestep too small" in pair A's HBT at the end of the run (compression, tt).
   The gain had fallen by 3.4 dB at -4 dBm already, so the top of the sweep was of no use to the
   figure. Fix: the sweep runs from -36 to 0 dBm; P1dB is -18.5 dBm (compression, tt, schematic).

Operating points: every operating point of the macro at every corner is reached by ngspice's dynamic
gmin stepping from its all-zero start (the sweep, kick and compression logs say "Starting dynamic gmin
stepping" then "completed"); none falls back to a transient, which the command benches would fail.
The blocks' own benches converge directly (their notes), with `.nodeset`s that the macro's benches do
not carry.
