# tsura_dac: first cut

The 5-bit tail DAC (`cells/tsura_dac.sp`) and its bench `benches/dac_op.sp` (ideal 10 uA into
iin, the four tails held at 0.25 V, codes at 0 or vdd). Unless a line says otherwise, figures
come from `signoff sim signoff/tsura.toml dac_op --corner C` on the schematic netlist of this
cut. The "sweeps" below were plain ngspice runs in a scratch folder with the header that signoff
writes for tt and ss_cold; they are not project benches.

## Failures met on the way, with cause and fix

### 1. A plain mirror cannot hold the tail current from 0.6 V down to 0.19 V
- Seen: sweep of one diode-connected sg13_lv_nmos and one copy at the same current density, the
  copy's drain swept 0.1 to 0.7 V. I(0.19 V)/I(0.6 V) at ss_cold: 0.75 at l=1u, 0.82 at l=2u,
  0.88 at l=4u (1 uA per um of width); 0.83 to 0.88 at tt for l=2u to 4u. The 2 % budget needs
  0.98.
- Cause: the lv devices' current keeps rising with Vds well beyond saturation (drain-induced
  threshold shift, strongest in weak inversion and still about 28 %/V at l=4u). Longer units do
  not close a gap of this size.
- Fix: a low-voltage cascode mirror. One cascode per tail (12 fingers of 8u, l=0.5u) over the
  units; a resistor RB (rppd, about 22 kohm) between iin and the unit gate line lifts the cascode
  gate line by Iref*RB, and a one-finger replica cascode sets the units' drain voltage. Units are
  still switched at their gates only; nothing switches in series with a tail. Result:
  `tap_c31_drop_pct` = 1.73 at ss_cold (1.78 at ff_cold, 2.13 at tt).
- Side effect, kept: the tail node sees the cascode's drain, not the 37 units':
  `tap_cap_c31_ff` = 61 at tt. RB and the cascode width were chosen together (sweeps, ss_cold,
  code 31, each width at its best RB): with 6.6u/4u units, fingers of 6u gave 51 fF and 1.9 %,
  8u 64 fF and 1.8 %, 10u 77 fF and 1.7 %; with the final 14u/3u units, 8u gives 61 fF and
  1.7 %, 10u 74 fF and 1.7 %.

### 2. Units narrower than the input device carried 23 % less than their width ratio
- Seen: sweep of the cascoded mirror with a 10u/2u input device and 3.5u/2u units: 2.69 uA per
  unit at tt instead of 3.5 uA (units at 0.14 V drain, input at 0.10 V, which alone would raise
  the units' current).
- Cause: narrow-width dependence of the threshold in the kit's model; a width ratio is not a
  current ratio here.
- Fix: the input is 3 units identical to the tail units, so ILSB = Iref/3 = 3.33 uA and I0 =
  6 units = 20 uA (full scale 123 uA per tail, about 5 % under the 130 uA budget).

### 3. Unit Vdsat above 0.12 V
- Seen: units of 6.6u/4u (2 uA per square) had PSP vdss 0.138 V and 2*Id/gm 0.127 V at ss_cold.
- Fix: units of 14u/3u (0.7 uA per square): `unit_vdsat_c31_v` 0.116 and `unit_2id_gm_c31_v`
  0.092 at ss_cold. At tt vdss is 0.126 V (2*Id/gm 0.100 V), where the tail sits near 0.3 V.

### 4. Operating point from zero needed gmin stepping
- Seen: with the bench's 39 operating points, ngspice started dynamic gmin stepping in 11 of them
  at tt (all completed). Raising itl1 to 400 also removed it; 150 and 250 did not.
- Cause: from all-zero the unit gate line vg is at 0, all units and cascodes are off and the
  unit drain nodes float; Newton needs over 300 iterations to leave that state.
- Fix: `.nodeset v(vg)=0.3` inside the cell. Every corner of dac_op now converges directly (no
  gmin, source stepping or transient fallback in the logs).

## Known limits of this cut (measured, not fixed)
- Off-unit leakage at ff_hot. Off units have Vgs = 0 while on units run at Vgs of only 0.15 V
  there, so an off unit still carries about 125 nA (3 % of an on unit; plain ngspice op of the
  cell at ff_hot, code 0). Tail current at code 0 is 26.0 uA at ff_hot against 21.1 uA at tt;
  steps stay 3.10 to 3.49 uA and monotonic. It is inherent to gate-switched units near weak
  inversion; the trim absorbs it.
- Compliance at the hot corners: `tap_c31_drop_pct` 3.5 (ss_hot) and 4.0 (ff_hot) with the ideal
  10 uA. At 85 C the tail sits well above 0.19 V (VBE is lower), and the real PTAT reference
  raises Iref*RB with temperature, which this bench does not show.
- The input is no longer a plain diode: v(iin) is 0.44 V at tt, 0.51 V at ss_cold, 0.35 V at
  ff_hot. The bias cell's start-up bench must use this load.
- Settling of the input: after a 10 uA to 11 uA step of Iref at ss_cold (plain ngspice
  transient, code 31), the tail current moves monotonically, without overshoot: 60 % of the step
  in 0.1 us, 96 % in 0.5 us (the unit gate line carries tens of pF of gate capacitance). A bench
  that ramps the supply from zero should allow microseconds for the DAC (not simulated here).

## Figures of this cut (dac_op, schematic, ideal 10 uA, tails at 0.25 V)

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| tail at code 0, uA | 21.12 | 20.81 | 21.72 | 21.10 | 26.03 |
| tail at code 1, uA | 24.54 | 24.20 | 25.16 | 24.52 | 29.52 |
| tail at code 15, uA | 71.47 | 70.94 | 72.21 | 71.48 | 77.21 |
| tail at code 16, uA | 74.76 | 74.24 | 75.50 | 74.77 | 80.49 |
| tail at code 31, uA | 123.46 | 123.09 | 123.71 | 123.61 | 128.41 |
| least / greatest step, codes 0 to 31, uA | 3.20 / 3.42 | 3.23 / 3.40 | 3.14 / 3.43 | 3.21 / 3.42 | 3.10 / 3.49 |
| least / greatest step, codes 10 to 20, uA | 3.27 / 3.33 | 3.27 / 3.32 | 3.26 / 3.34 | 3.28 / 3.34 | 3.24 / 3.38 |
| drop of tail current, 0.6 V to 0.19 V, code 31, % | 2.13 | 1.73 | 3.45 | 1.78 | 4.02 |
| unit drain at a 0.19 V tail, code 31, V | 0.117 | 0.124 | 0.122 | 0.110 | 0.110 |
| all four tails plus Iref, code 31, uA | 503.8 | 502.3 | 504.8 | 504.5 | 523.6 |
| tail capacitance at 15 GHz, code 31, fF | 60.7 | 61.0 | 65.8 | 58.8 | 62.1 |

The four tails print equal currents (no mismatch in these runs). Corner spread of the code-15
tail current for a 10 uA input: 70.94 to 77.21 uA, -0.7 % to +8.0 % of tt; without ff_hot,
-0.7 % to +1.0 %. The drivers draw under 0.03 uA at every corner.
