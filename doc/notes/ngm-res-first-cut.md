# tsura_ngm and tsura_res: first cut

This note covers the negative-gm cell (`cells/tsura_ngm.sp`), the resonator network (`cells/tsura_res.sp`)
and their benches: `benches/ngm_ac.sp` (signoff bench `ngm_ac`) and `benches/ngm_kick.sp`. The kick
deck has no bench entry yet. It was run with plain ngspice behind a copy of the header that signoff
writes for tt. Unless a line says otherwise, every figure comes from these netlists with the tails as
ideal current sources of `itail` each and 25 fF from each tail to ground (`ctail`, see below).

## Design at tt

| Quantity | Value | Run |
|---|---|---|
| -1 dB crossing (tail current, interpolated) | 77.7 uA (step c = 17 with 20 uA + 3.5 uA a step) | ngm_ac, tt |
| f0 at the crossing | 15.00 GHz | ngm_ac, tt |
| FBW at the crossing | 24.1 % | ngm_ac, tt |
| rejection at 30 GHz | 38.2 dB | ngm_ac, tt |
| largest \|S21\| change for one 3.5 uA step, crossing - 2 to + 1 | 0.17 dB | ngm_ac, tt |
| peak above the centre gain at the crossing | 0.9 dB (tilted passband) | ngm_ac, tt |
| kick at 86.5 uA (crossing step + 2) and 130 uA | late/early -89.1 and -90.6 dB; end 4 nV from the operating point | ngm_kick, tt |
| input P1dB at step 16 (76 uA), f0 = 14.998 GHz | about -18.4 dBm | transient, see below |
| feed drop Rf * Ic at the crossing | 75 mV | operating point, tt |
| operating point | converges directly (no gmin or source stepping, no transient fallback) in every run at tt | ngm_ac, ngm_kick logs |

The table of |S21| at f0 against the tail current at tt (ngm_ac, tt):

| c | itail (uA) | \|S21\| at f0 (dB) | peak (dB) | f0 (GHz) | FBW (%) | rej. 30 GHz (dB) |
|---|---|---|---|---|---|---|
| 0 | 20.0 | -3.96 | -3.89 | 14.980 | 26.5 | 34.7 |
| 4 | 34.0 | -3.19 | -3.15 | 14.979 | 26.6 | 35.4 |
| 8 | 48.0 | -2.45 | -2.29 | 14.980 | 26.1 | 36.2 |
| 10 | 55.0 | -2.10 | -1.80 | 14.983 | 25.8 | 36.6 |
| 11 | 58.5 | -1.92 | -1.56 | 14.984 | 25.6 | 36.8 |
| 12 | 62.0 | -1.75 | -1.31 | 14.986 | 25.4 | 37.0 |
| 13 | 65.5 | -1.58 | -1.05 | 14.988 | 25.1 | 37.3 |
| 14 | 69.0 | -1.41 | -0.80 | 14.991 | 24.9 | 37.5 |
| 15 | 72.5 | -1.24 | -0.54 | 14.995 | 24.6 | 37.7 |
| 16 | 76.0 | -1.08 | -0.28 | 14.998 | 24.4 | 38.0 |
| 17 | 79.5 | -0.91 | -0.01 | 15.002 | 24.1 | 38.2 |
| 18 | 83.0 | -0.75 | 0.27 | 15.008 | 23.9 | 38.4 |
| 19 | 86.5 | -0.59 | 0.54 | 15.014 | 23.5 | 38.7 |
| 20 | 90.0 | -0.42 | 0.82 | 15.020 | 23.2 | 39.0 |
| 22 | 97.0 | -0.10 | 1.40 | 15.038 | 22.6 | 39.5 |
| 24 | 104.0 | 0.24 | 1.98 | 15.062 | 21.8 | 40.0 |
| 26 | 111.0 | 0.59 | 2.59 | 15.100 | 20.8 | 40.5 |
| 28 | 118.0 | 1.04 | 3.21 | 15.176 | 19.3 | 41.1 |
| 29 | 121.5 | 2.71 | 3.54 | 15.676 | 12.1 | 41.4 |
| 31 | 128.5 | 3.75 | 4.21 | 15.820 | 9.7 | 42.0 |

Near the crossing, the gain rises by 0.16 to 0.17 dB a step. From step 29 on, the dip between the two
poles falls more than 3 dB below the peak, so the "3 dB band" is only the upper lobe: f0 jumps to
15.7 GHz and FBW to 12 %. This follows from the project's definition of the band. It matters only far
above the trim point.

Other corners, run once (ngm_ac, same netlists): the crossing is at 67.3 uA with f0 14.74 GHz, FBW 24.6 %
and rejection 35.5 dB at ss_cold, and at 76.1 uA with 15.33 GHz, 22.8 % and 42.1 dB at ff_cold. The
hot corners were also run once: 89.4 uA and 14.72 GHz at ss_hot, 100.9 uA and 15.31 GHz at ff_hot.
The kick at ss_cold (81 uA and 130 uA) and ff_cold (93.5 uA and 130 uA) decays by -86.8 / -88.3 dB and
-93.0 / -94.4 dB.

## Failures on the way, with cause and fix

1. **The gain hardly rose with current.** In the first cut the gain went from -3.95 dB at 20 uA to only
   -1.96 dB at 128.5 uA, and nothing crossed -1 dB (ngm_ac, tt, first netlists). Cause: Re was drawn as
   two rppd of 1 x 1 um, 330 ohm each, 660 ohm in all, so gm*Re/2 = 0.79. The pair's admittance a
   side was -1.23 mS against the ideal -2.4 mS (AC drive of the cell alone at 65 uA). Fix: Re is
   two rppd of 10 x 2.2 um, 64 ohm each.
2. **The rejection at 30 GHz was under its 35 dB budget.** The customer's C2 = 25 fF stayed at the
   pairs' nodes, and on top of it came about 11 fF from the pair. Re-centred by L alone, the rejection
   was 34.5 dB (ngm_ac, tt, L x 1.272, c2x = 25 fF). Fix: the pair's capacitance takes the place of
   part of C2. C2 at x1/x2 becomes 14 fF, so the node keeps the prototype's 25 fF, and L is scaled by
   1.313 (L2 = 591 pH, L3 = 131 pH). This gives 38.2 dB. The specification allows resizing against
   the pair capacitance, and Cp, Ck and C3 keep their design values.
3. **Re against linearity.** With Re = 40 ohm the crossing is near 70 uA. The input P1dB was then
   about -20.0 dBm: a transient at f0 = 14.84 GHz at the crossing current, tt, with c2x = 25 fF and no
   ctail, compressed by 1.02 dB at -20 dBm. That is the stretch row's limit with no margin. With
   Re = 128 ohm in all, the crossing moves to 77.7 uA (step 17, inside the budget's steps 10 to 20) and
   P1dB is about -18.4 dBm at step 16. The transient for that figure: a sine at 14.998 GHz from the
   100-ohm differential source, 4 ns with trap and a 0.5 ps step, and a DFT of the last 14 periods of
   V(outp - outn). The gain was -1.094 dB at -40 dBm, -1.874 at -20, -2.004 at -19 and -2.145 at -18.
   The deck is not committed, and the project's compression bench is the judge.

## Choices recorded

- Shunts: C2 is ideal, a pair to vss (the coils' own capacitance). C3 and Ck are one floating cmim of
  half the value between the + and - copies: a quarter of the area, and no common-mode load.
- Ce = 99.7 fF, the design's limit. The low-frequency stability limit, 2 Ce (1 - a/(gm Rf)), is 114 fF
  at the crossing and 142 fF at 130 uA. The node has about 350 fF (Cp, C3, C1, C2 and the pair).
- `ctail` = 25 fF in both decks is an estimate of the DAC's output capacitance at each tail, made
  before the DAC's netlist existed; the DAC's cascode drains give about 60 fF a tail (dac_op, tt), and the macro's own trim bench carries the real DAC. It lowers the current needed to cross: 81.0 uA with 0 fF, 77.7 uA
  with 25 fF and 75.2 uA with 50 fF. f0 moves by under 5 MHz (ngm_ac, tt).
- An option that was not taken: C3 = 30 fF, re-centred (L x 1.358), gives 46.8 dB rejection at 30 GHz,
  FBW 22.8 % and the crossing at 73.5 uA (ngm_ac, tt). It departs from the design value of 40 fF and is not
  taken in the first cut: the macro meets its rows with 40 fF.

## Found on the way (files this block does not own)

- The planted fault `tests/faults/negative_conductance.patch` does not fail the kick here. It is
  the planted `Gfault x1p x1n x1p x1n -0.5m`, an ideal -0.5 mS across x1p/x1n. With it the kick
  still decays by -32 dB, and the end is 0.03 mV from the operating point (ngm_kick, tt, the element
  added to a copy of the deck). At DC the two Rf (2 x 969 ohm, 0.516 mS across) still outweigh it, so
  the fault only slows a low-frequency mode. With -0.6 mS the pair latches (late/early +37 dB, end
  832 mV). The project keeps the -0.5 mS fault as it is, a listed miss
  (doc/notes/faults-first-cut.md, signoff/pending).
- At the hot corners (ss_hot, ff_hot) each operating point needs dynamic gmin stepping. The stepping
  completes, and nothing falls back to a transient. A lone diode-connected npn13G2 (Nx = 1, 80 uA, ideal
  1 kohm) does the same at 85 C and not at 60 C, so this is the kit's VBIC model with self-heating when
  hot, not this circuit. kit-notes does not list it.
- Headroom at ss_cold: at 72.5 uA a tail the tail node sits at 0.188 V (collector 1.003 V, VBE 0.816 V,
  Rf 1.06 kohm at wcs and 0 C). That is at the budget's 0.19 V line, which the DAC must work to.
