# The coils in their own cell, and two slips at the macro level

## The split

The coils are the specification's lumped model, outside the drawn blocks, so they now stand in
`cells/tsura_coils.sp` as one subcircuit `tsura_coil` for one resonator in one copy: line f from a
port's feed (Cp, or the output's Cp for resonator 2) to the open end that a pair loads, and line n
from N to a free open end, each with L2, the mid tap, L3 and their loss (Q = 10 at 15 GHz), k between
matching segments, C1 at both ends and C2 (C2x at the pair's end). The macro level `cells/tsura.sp`
includes that file and places it four times (`Xm1p`, `Xm1n`, `Xm2p`, `Xm2n`), so that one coil's
lines are one instance. `cells/tsura_res.sp` keeps the cmim Cp, Ck and C3, the rppd Rn and the
estimated wire loads, with a pin at each coil terminal that they meet: the feeds a1 and b2, N, and
the eight mid taps. No configuration lists the coil cell; `[library] cells` and the benches' `cell`
lists are unchanged. The block decks `benches/ngm_ac.sp` and `benches/ngm_kick.sp` include the coil
cell and place the four coils themselves. The model reads the coils' values from the coil cell and
the wire loads and kit sizes from the resonator cell.

Every figure reads as before the split. The runs below were made before and after it at tt.

| Bench | Before | After |
|---|---|---|
| trim | code 14, f0 14.9995 GHz, −1.19128 dB, FBW 18.9742 %, rejection 34.596 dB, step 0.329709 dB | the same; raw S21 of the 32 codes within 5e-8 |
| model (`--samples 0`) | err_db 0.058079, f0_err_pct 0.1404 | the same |
| ngm_ac | 32 tail currents, crossing at 18 | every printed figure the same |
| ngm_kick | decay −89.498 and −91.005 dB | the same decays |
| power | | 0.632 mW |

## The DAC's monotonicity row

The trim bench now prints `rise_db`, the least rise of |S21| at f0 from one code to the next over
codes 0 to the crossing + 1 (clamped to 31), computed by `trim/procedure.py`. The row
`dac_monotonic` asks for at least 0.08 dB at every corner: half the least rise seen on the clean
macro, which the following runs gave.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| trimmed code | 14 | 18 | 18 | 11 | 10 |
| rise_db | 0.217 | 0.178 | 0.175 | 0.263 | 0.263 |

## Fault code_bits_swapped

With code0 and code1 swapped between the macro's pins and the core, pin codes 1 and 2, 5 and 6, and
so on, reach the DAC in each other's place. The trim still finds a crossing and every specification
row is met, as the review found. The new row catches it at the two corners that were run.

| Corner | trimmed code | |S21| at f0 | rise_db |
|---|---|---|---|
| tt | 14 (DAC 13) | −1.47 dB | −0.280 |
| ss_cold | 18 (DAC 17) | −1.29 dB | −0.189 |

## Fault coil_lines_swapped: the coupling's sign flips, but the passband does not move away

The coil's two lines are alike apart from C2, so exchanging line f and line n whole at an instance
moves 23 fF between x1p and y1p and leaves the coupling's sign as it was (not simulated). The sign
flips only when one line runs the other way along its partner. The planted slip therefore connects
the N line of `Xm1p` end for end: N on its open-end terminal, y1p on its port-side terminal. Beside
the sign, this pairs the segments end to end, moves the C3 tap to 138 pH from N, puts the line's
25 fF C2 on N and joins C1 from a1p to y1p and from x1p to N. Copy n and resonator 2 stay as designed.

The runs below show that the intact copy and resonator 2 keep a passband near 15 GHz, and the trim
raises the code to make up the loss.

| Run (fault applied to a copy) | Outcome |
|---|---|
| trim, tt | code 29, f0 15.022 GHz, −1.065 dB: rows 1 to 4 met |
| trim, ff_hot | code 21, f0 15.319 GHz, −1.297 dB: rows 1 to 4 met |
| trim, ss_cold | no code reaches −1 dB (code 31: −2.43 dB); the bench exits 1 |
| model, tt | err_db 7.11 dB (transistors' code 29, model's 14), f0_err_abs_pct 4.39 |

The model's row catches the slip at tt. Rows 1 and 2 do not: at tt and ff_hot they are met, and at
ss_cold the trim bench stops with an error, which signoff counts as no catch. Three further wirings
were tried at tt, none a catch by rows 1 and 2. The feed line of `Xm1p` end for end gives no crossing
(code 31: −2.61 dB); the N lines of both `Xm1p` and `Xm1n` end for end give none (−4.06 dB); both
feed lines end for end give none (−2.17 dB). As a reference for the physics, k = +0.9 in all four
coils (a value, not a wiring) puts f0 at 27.4 GHz at code 3 and 22.4 GHz at code 31, about 1.5 to
1.8 times up, with rejection at 30 GHz of 2 to 6 dB; codes 0 to 2 have a band edge outside the 5 to
35 GHz sweep, so the trim stops at code 0 there too. k = +0.9 in resonator 1 alone gives no crossing
(−6.11 dB). The entries `coil_lines_swapped_f0` and
`coil_lines_swapped_gain` stay in as listed misses; `coil_lines_swapped_model` is the catch.
