# Crossings of the specification's ranges

The sign-off runs the macro at tt and at the four edges of the supply and temperature box, with slow
passives on the slow corners and fast passives on the fast ones. The ranges also allow corners that
cross these pairings. This note records one run of each block bench and each specification bench at
four such crossings. The runs are outside the sign-off and gate nothing.

## What was run

All runs are on commit a266880, on the schematics of the leaf cells (`cells/tsura_bias.sp`,
`cells/tsura_dac.sp`, `cells/tsura_ngm.sp`, `cells/tsura_res.sp`), with `cells/tsura_core.sp` and
`cells/tsura.sp` included by the decks. Later commits add estimated wire loads and junction areas to
the cells, so the figures below hold for a266880 and not for the cells that followed it.

The figures in the tables of rows and blocks come from `signoff sim CONFIG BENCH --corner NAME`, one
bench at one corner a run, without mismatch. CONFIG copies the cells, the `[spice]` options and the
benches of `signoff/tsura.toml` and replaces the corners by the four below. It is not part of the
project. The benches were bias_op, startup, dac_op, ngm_ac, trim and kick, 24 runs in all, and each
ended without an error. The two tables under "What misses" come from plain ngspice runs that they
name.

The four crossings are listed in the following table.

| Crossing | Process | vdd (V) | temp (C) | res | cap | hbt |
|---|---|---|---|---|---|---|
| x_ss_cold_hv | ss | 1.32 | 0 | wcs | wcs | wcs |
| x_ff_hot_lv | ff | 1.08 | 85 | bcs | bcs | bcs |
| x_ss_bcs | ss | 1.08 | 0 | bcs | bcs | wcs |
| x_ff_wcs | ff | 1.32 | 0 | wcs | wcs | bcs |

## The specification's rows

Every row that the benches print holds at the four crossings. The following table gives the figures
beside the rows' limits.

| Figure | Limit | x_ss_cold_hv | x_ff_hot_lv | x_ss_bcs | x_ff_wcs |
|---|---|---|---|---|---|
| trimmed code | | 16 | 13 | 17 | 14 |
| trim.f0_ghz | 14 to 16 | 14.737 | 15.274 | 15.205 | 14.809 |
| trim.s21_db | -3 to +1 | -1.110 | -1.173 | -1.113 | -1.050 |
| trim.fbw_pct | 10 to 30 | 24.84 | 23.80 | 23.79 | 24.85 |
| trim.rej30_db | 25 or more | 35.24 | 41.09 | 40.04 | 36.24 |
| trim.step_db | 2 or less | 0.149 | 0.215 | 0.163 | 0.175 |
| kick.decay_db | 0 or less | -9.85 | -12.71 | -13.18 | -9.86 |
| kick.pass | 1 | 1 | 1 | 1 | 1 |
| startup.iref_ratio | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | 1.000 |

The rejection at x_ss_cold_hv, 35.2 dB, is 0.2 dB above the 35 dB budget of the design, and it is
the least of the four. The kick figures are small because the 15 GHz ring has died by the early
window. From 8 ns after the kick to the end of each run, x1p - x1n and x2p - x2n keep one sign and
fall from 16 to 22 nV to 3 to 6 nV (kick.txt of each run). This is a slow settling, not a ring.

## The blocks

The block benches are judged against the design's own figures. The following table gives the main
ones.

| Bench | Figure | x_ss_cold_hv | x_ff_hot_lv | x_ss_bcs | x_ff_wcs |
|---|---|---|---|---|---|
| bias_op | Iref (uA) | 8.28 | 13.25 | 9.29 | 8.88 |
| bias_op | start-up current (nA) | 44 | 29 | 24 | 57 |
| bias_op | VDS of xm2 (V) | 0.721 | 0.545 | 0.476 | 0.809 |
| startup | istart_ratio | 0.0053 | 0.0022 | 0.0026 | 0.0065 |
| dac_op | tail at code 0 / 31 (uA) | 20.81 / 123.09 | 26.03 / 128.35 | 21.14 / 122.80 | 21.01 / 123.87 |
| dac_op | least / greatest step (uA) | 3.23 / 3.40 | 3.08 / 3.49 | 3.09 / 3.45 | 3.26 / 3.41 |
| dac_op | drop, 0.6 V to 0.19 V, code 31 (%) | 1.73 | 4.02 | 2.86 | 1.84 |
| dac_op | unit drain at a 0.19 V tail (V) | 0.124 | 0.110 | 0.093 | 0.139 |
| dac_op | unit vdss at code 31 (V) | 0.115 | 0.149 | 0.116 | 0.115 |
| ngm_ac | crossing code / tail current (uA) | 14 / 67.3 | 24 / 100.8 | 17 / 79.1 | 13 / 64.2 |
| ngm_ac | f0 (GHz) / \|S21\| (dB) at the crossing | 14.74 / -0.91 | 15.31 / -0.87 | 15.22 / -0.98 | 14.81 / -0.93 |
| ngm_ac | FBW (%) / rejection (dB) at the crossing | 24.6 / 35.5 | 23.0 / 41.8 | 23.5 / 40.3 | 24.7 / 36.4 |
| ngm_ac | largest step near the crossing (dB) | 0.18 | 0.15 | 0.17 | 0.19 |

The reference starts at every crossing, and its start-up branch carries 0.22 to 0.65 % of Iref. Iref
stays inside the 7.6 to 14.3 uA that the sign-off corners give (bias note). The ngm_ac crossings at
x_ss_cold_hv and x_ff_hot_lv agree with those of ss_cold and ff_hot in the ngm note to within 0.1 uA
and 0.01 GHz. The bench's tails are ideal and each base sits on the opposite collector, so the
supply shifts the pair's nodes together and leaves its base-emitter and base-collector voltages as
they were. The DAC's steps are monotonic at every crossing.

## What misses

**The DAC's mirror units leave saturation at the cold slow corners.** The dac_op bench at x_ss_bcs
puts the unit drains at 0.093 V for a 0.19 V tail, under the units' saturation voltage (PSP vdss) of
0.116 V. The tail current at code 31 falls by 2.86 % from 0.6 V to 0.19 V, against 2 % in the design
of the DAC. No specification row misses, since the trim picks its code from the measured gain.

The cause is the product Iref·RB, which sets the unit drains. The bench feeds an ideal 10 uA, so at
x_ss_bcs the bcs sheet resistance of RB lowers the product to about 0.20 V, against about 0.24 V at
ss_cold with wcs (sheet values of the kit, heads left out). In the macro, Iref comes from tsura_bias
and falls as its own rppd rises, so the product is about 0.185 V at both corners (Iref 9.29 uA at
x_ss_bcs from bias_op above, and 7.61 uA at ss_cold from the bias note, with rppd at 234 and 286 ohm
per square). The bench's ss_cold figure, 0.124 V, therefore overstates the unit drains of the macro.
Two plain ngspice runs of the deck that signoff wrote for dac_op at x_ss_bcs, with only the input
current changed, show this. The next table gives them, the ss_cold run using the x_ss_bcs header
with res and cap at wcs.

| dac_op with the reference's current | x_ss_bcs, 9.29 uA | ss_cold, 7.61 uA |
|---|---|---|
| drop, 0.6 V to 0.19 V, code 31 (%) | 3.83 | 3.59 |
| unit drain at a 0.19 V tail (V) | 0.082 | 0.082 |
| unit vdss (V) | 0.115 | 0.113 |

Operating points of the whole macro confirm the shortfall. These are plain ngspice runs of the trim
bench's netlist at x_ss_bcs and at ss_cold (that header made as above). The following table gives
the tail node of pair A and its units' drain.

| Code | x_ss_bcs tail / unit drain (V) | ss_cold tail / unit drain (V) |
|---|---|---|
| 17 (trimmed at x_ss_bcs) | 0.200 / 0.099 | 0.207 / 0.098 |
| 19 (kicked at x_ss_bcs) | 0.193 / 0.096 | 0.200 / 0.095 |
| 31 | 0.155 / 0.079 | 0.161 / 0.079 |

At the trimmed code the unit drains are about 0.015 V under vdss at both corners. At code 31 the
tail node sits at 0.155 to 0.161 V, under the 0.19 V headroom budget.

The suggested mend has not been run. It is to feed dac_op's input with the reference's current at
each corner (Iref of tsura_bias, or n·VT·ln K/R with the corner's rppd), so that the bench shows the
drains the macro has, and then to raise RB by a quarter to a third (85 to about 110 squares) so that
Iref·RB at 0 C returns to about 0.24 V, checking the cascode's remaining drain voltage at a 0.19 V
tail and the drop at the hot corners.

**The DAC's drop at x_ff_hot_lv is 4.02 %,** with a unit vdss of 0.149 V. This equals the ff_hot
figure that the DAC note lists as a known limit, since the supply hardly enters the bench's mirror.
That note expects the tail node to sit well above 0.19 V at 85 C, which these runs did not measure.

## Other observations

- At x_ff_hot_lv the trim sweep puts code 31 at +10.0 dB and 3.8 % FBW at 16.28 GHz, the narrowest
  band of the four crossings and the nearest to oscillation. Its trimmed code, 13, is far from it.
  The code-31 kick bench was not run at the crossings, and it is the one to run there next.
- ngm_ac at x_ff_hot_lv reached each of its 32 operating points through dynamic gmin stepping,
  which completed. At the other three crossings they converged directly. The trim and kick sweeps
  used gmin stepping at every crossing, as the integration note records for the sign-off corners.
- The macro's logs at three crossings (not x_ss_bcs) carry OSDI warnings that a voltage of an rppd
  exceeds the model's vmax. They appear while the operating points are sought, and no run failed on
  them.

## On the extracted core

After the core was drawn, the trim and the code-31 kick were run once more at the two crossings of
supply against temperature, on the extracted core with c2x = 2 fF (commit 387a35b, `signoff sim` of
a scratch configuration that adds the two crossings to `signoff/tsura.toml`, no mismatch). The
following table gives the figures.

| Figure | x_ss_cold_hv | x_ff_hot_lv |
|---|---|---|
| trimmed code | 16 | 14 |
| trim.f0_ghz | 14.750 | 15.306 |
| trim.s21_db | -1.120 | -1.045 |
| trim.fbw_pct | 24.76 | 23.07 |
| trim.rej30_db | 35.83 | 42.22 |
| trim.step_db | 0.155 | 0.240 |
| kick31 decay_db | -9.74 | +166.4 |
| kick31 ring Q, frequency | 11.7, 15.84 GHz | 35.5, 16.31 GHz (growing) |

**Code 31 oscillates at x_ff_hot_lv.** The kick at code 31 grows into a 16.3 GHz oscillation of
0.2 V across each resonator, and the AC sweep there puts code 31 at +11.6 dB with a 3.4 % band. At
the five sign-off corners code 31 decays (kick31, extracted core: -11.9 dB at tt, -9.7 at ss_cold,
-41.1 at ss_hot, -24.8 at ff_cold and -26.6 at ff_hot), but its ring's loaded Q reaches 55 at the
fast corners, so the margin there is thin. No row misses: the trimmed code at x_ff_hot_lv is 14 and
its kick at 16 decays (-12.7 dB on the schematic core above). The hazard is a code pin set far
above the trimmed code. A mend would narrow the DAC's range at the fast corners, which moves the
trim range and the layout, and it is left open: the review table lists it, and the datasheet must
state that codes far above the trimmed one are not guaranteed stable.

**The DAC's unit saturation at the cold slow corners is accepted for now.** The rows hold there with
margin, because the trim picks its code from the measured gain. Raising RB moves the shortfall from
the units to the cascodes, since both share about 0.2 V of tail voltage at ss_cold. The dac_op
bench still feeds an ideal 10 uA, so its compliance figures overstate the macro's at the cold
corners, as the section above shows.

## After the terminations fix

The core then gained the bridges between the resonators and a 39.8 fF Ce, and the coils were
rescaled (`doc/notes/terminations.md`). Kick31 and the three terminations benches were run once at
x_ff_hot_lv on commit c5d0c75 (extracted core, bias and resonator as schematics; `signoff sim` of a
scratch configuration that adds that one corner to `signoff/tsura.toml` and drops its rows and
faults, no mismatch). The following table gives the figures, late over early in dB.

| Bench | Case | x_ff_hot_lv |
|---|---|---|
| trim (inside each bench) | trimmed code | 11 |
| kick31 | code 31, 100-ohm ports | +162.9 (ring Q 54, 15.91 GHz): oscillates |
| terminations_in | input open, shorted, 150 fF, 1 nH | -12.3, -12.8, -12.8, -12.8 |
| terminations_out | output open, shorted, 150 fF, 1 nH | -12.5, -12.8, -12.8, -12.8 |
| terminations_both | both open, shorted, 150 fF, 1 nH | -41.3, +154.6, -36.8, +163.5 |

**Code 31 still oscillates at x_ff_hot_lv,** as before the fix; the trimmed code + 2 (13) is stable
with 100-ohm ports and with each port alone open, shorted, 150 fF or 1 nH. With both ports shorted
or both at 1 nH it oscillates here as at the five sign-off corners, which is the open row
terminations_both. The datasheet states both limits.

## After the collector feed

The collectors then moved to feed coils with Rd, and the pairs to a common tail with Re of about
215 ohm (`doc/notes/collector-feed.md`). Kick31, the shortest bench that judges code 31, was run
once at each of the two crossings that the supply box pairs against the process, on the extracted
core (bias and resonator as schematics; `signoff sim` of a scratch configuration like the one above
with the corners x_ss_cold_hv and x_ff_hot_lv, no mismatch), on a clean clone of commit 477b6c2,
the commit that brought the feed coil. The following table gives the figures.

| Crossing | kick31, late over early | ring loaded Q | ring frequency |
|---|---|---|---|
| x_ss_cold_hv (ss, 0 C, 1.32 V) | -37.3 dB | 10.0 | 15.50 GHz |
| x_ff_hot_lv (ff, 85 C, 1.08 V) | -22.3 dB | 17.7 | 16.00 GHz |

**Code 31 now decays at x_ff_hot_lv.** The degeneration bounds the pair's conductance near
1/(2 Re), so the highest code no longer over-enhances the fast corners; at the five sign-off corners
kick31 reads -20.6 dB (ff_cold) to -38.7 dB (ss_hot), with ring Q 19.1 to 9.5 (bench kick31,
extracted core, the same clone).
