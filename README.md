# Tsura

Tsura is a trimmed, Q-enhanced second-order bandpass filter at 15 GHz: a hard macro on IHP SG13G2
(1.2 V) for the receiver of a short-range motion-sensing radar. A differential modified
inverting-coupled resonator (MICR) filter sets the passband between 100-ohm differential ports; one
cross-coupled npn13G2 pair per resonator cancels its coil loss; a 5-bit current DAC, fed by a PTAT
beta-multiplier reference, sets the pairs' tail currents; production trim picks the code that brings
the insertion loss to about 0 dB (|S21| at f0 just under -1 dB, then one step back). Two resistor
bridges between the resonators' open ends keep either port from reflecting more than it receives,
so the macro stays stable when a neighbour leaves one port open, shorted or reactive. The DAC, the
tails, both pairs and the bridges are the drawn core, laid out in common centroid. The datasheet is
[`doc/datasheet.md`](doc/datasheet.md).

```
           vdd ── feed coil + Rd                           feed coil + Rd ── vdd
                        │                                        │
 inp ─Cp─┐   ┌──────────┴───────────────┐         ┌─────────────┴────────────┐   ┌─Cp─ outp
 inn ─Cp─┴─a1┤ resonator 1 (MICR, + −)  ├── N ────┤ resonator 2 (MICR, + −)  ├b2─┴─Cp─ outn
             └───────x1p/x1n────────────┘ Ck, Rn  └───────x2p/x2n────────────┘
                        │────── Rb (x1p–x2p, x1n–x2n) ──────│
                 ┌──────┴──────┐                     ┌──────┴──────┐   cross-coupled npn13G2,
                 │   ngm A     │                     │   ngm B     │   Re to a common tail;
                 └──Re─ta─Re───┘                     └──Re─tb─Re───┘   collectors fed through
                 ┌──────┴──────────────────────────────────┴──────┐   the resonators' lines
 code[4:0] ──────┤ 5-bit DAC: I0 + code·ILSB, two tails a pair      ├── iin ◄── bias: PTAT beta
                 └──────────── drawn core (tsura_core) ─────────────┘      multiplier + start-up
```

## Results

The specification's table below is the spec table of `signoff run signoff/tsura.toml` in the CI
run (`.ci/run`) on a clean clone of commit 71c8e04: five corners from 1.08 V / 0 C slow to
1.32 V / 85 C fast, and 40 fixed-seed mismatch samples at ss_cold. The core (DAC, tails, pairs and
the bridges between the resonators) is the extracted layout of `layout/tsura_core.py`; the bias and
the resonator's kit devices stay schematics with estimated wire loads, which is why signoff writes
"on the schematic" after each status, and the coils are the specification's lumped model
(`cells/tsura_coils.sp`). Every row of the specification is met. The kick rows judge the 15 GHz
ring's decay from 0.1 to 0.3 ns to 1.0 to 1.2 ns after the kick, and a second, 40 ns run for
growth, latch and rest (`doc/benches.md`). The model row compares the Python model with the
transistors at tt, and the model's yield is an estimate over 1000 model samples at ss_cold
(`doc/notes/model.md`). The last eight rows are the project's own design rows beyond the
specification: stability with each port, and with both, open, shorted, 150 fF or 1 nH, no port
reflecting more than it receives, the code trimmed once at 27 C and 1.2 V judged at each corner
(`doc/notes/terminations.md`), the DAC's monotonicity through the macro, and the model's f0.

The verdict of that configuration is SIGNOFF OPEN, not SIGNOFF PASS. What stays open is listed in
`signoff/pending`: with both ports shorted or both at 1 nH the macro oscillates (row
terminations_both, after three recorded attempts; the datasheet gives the resistance that the
other port needs when one is reactive); the input P1dB misses its stretch goal by 0.8 dB, which
signoff prints and does not gate; and five planted faults are listed misses (`no_startup`;
`negative_conductance` and `c3_wrong_line`, which the trim absorbs since the bridges; and
`coil_lines_swapped` against rows 1 and 2, which the trim absorbs at three corners and which leaves
no crossing at the slow ones). The other five fault entries are caught: `bias_resistor_open`,
`dc_coupled_emitters`, `code_bits_swapped` (row dac_monotonic), `coil_lines_swapped` against the
model row (7.11 dB) and `c3_wrong_line` against the model's f0 (5.3 %). The core's own
configuration, `signoff/tsura_core.toml`, ended in SIGNOFF PASS in the same run: zero DRC errors,
an LVS match, and its rows met.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 1. Centre frequency after trim | at least 14, at most 16 | 15.433 | GHz | ff_cold | 14.656 | 15.433 | met on the schematic |
| 2. \|S21\| at centre after trim | at least -3, at most 1 | -1.2805 | dB | ff_hot | -1.2805 | -1.1005 | met on the schematic |
| \|S21\| at centre after trim, typical | at least -3, at most 1 | -1.1913 | dB | tt | -1.1913 | -1.1913 | met on the schematic |
| 3. 3 dB fractional bandwidth after trim | at least 10, at most 30 | 16.638 | % | ff_cold | 16.638 | 20.167 | met on the schematic |
| 4. Rejection at 30 GHz below the peak | at least 25 | 33.658 | dB | ss_hot | 33.658 | 35.119 | met on the schematic |
| Change of \|S21\| for one code step near the trim point | at most 2 | 0.7204 | dB | ff_cold | 0.19694 | 0.7204 | met on the schematic |
| 5. 1 mV differential kick at trimmed code + 2: late over early amplitude | at most 0 | -30.656 | dB | ff_cold | -40.916 | -30.656 | met on the schematic |
| 5. Kick decays, every one of 40 mismatch samples | at most 0 | -39.575 | dB | ss_cold sample 14 | -41.405 | -39.575 | met on the schematic |
| 5. Reference current after a supply ramp over its operating point | at least 0.9, at most 1.1 | 1 |  | tt | 1 | 1 | met on the schematic |
| 5. Reference starts, every one of 40 mismatch samples | at least 0.9, at most 1.1 | 1 |  | ss_cold sample 23 | 1 | 1 | met on the schematic |
| 6. Samples whose trimmed code meets rows 2 and 5 (38 of 40) | at least 0.95 | 1 |  | ss_cold, mean of 40 samples | 1 | 1 | met on the schematic |
| 7. Supply power at code 31, which bounds every trimmed code | at most 3 | 0.63181 | mW | tt | 0.63181 | 0.63181 | met on the schematic |
| Model \|S21\| at f0 against the transistors, trimmed code | at most 0.5 | 0.058079 | dB | tt | 0.058079 | 0.058079 | met on the schematic |
| Input 1 dB compression point (stretch) | at least -20 | -20.837 | dBm | tt | -20.837 | -20.837 | missed on the schematic (stretch) |
| Model-predicted yield over 1000 samples (stretch) | at least 99 | 100 | % | ss_cold | 100 | 100 | met on the schematic (stretch) |
| Kick at trimmed code + 2, input open, shorted, 150 fF or 1 nH, output 100 ohm: worst late over early | at most 0 | -13.221 | dB | ff_cold | -18.409 | -13.221 | met on the schematic |
| Kick at trimmed code + 2, output open, shorted, 150 fF or 1 nH, input 100 ohm: worst late over early | at most 0 | -13.207 | dB | ff_cold | -18.406 | -13.207 | met on the schematic |
| Kick at trimmed code + 2, both ports open, shorted, 150 fF or 1 nH: worst late over early | at most 0 | 44.589 | dB | ss_hot | 41.294 | 44.589 | missed on the schematic |
| Largest \|Sdd11\|, \|Sdd22\| from 0.1 to 40 GHz, trimmed code and code + 2 | at most 1 | 0.99887 |  | ff_cold | 0.99791 | 0.99887 | met on the schematic |
| 2. \|S21\| at centre, code trimmed once at 27 C and 1.2 V, at the corner's supply and temperature | at least -3, at most 1 | -1.2959 | dB | ss_hot | -1.2959 | -0.72537 | met on the schematic |
| 5. Kick at the once-trimmed code + 2, at the corner's supply and temperature: late over early | at most 0 | -29.932 | dB | ff_hot | -41.549 | -29.932 | met on the schematic |
| Least rise of \|S21\| at f0 for one code step, codes 0 to crossing + 1 | at least 0.08 | 0.17523 | dB | ss_hot | 0.17523 | 0.26345 | met on the schematic |
| Model f0 against the transistors' at the trimmed code, magnitude | at most 0.5 | 0.1404 | % | tt | 0.1404 | 0.1404 | met on the schematic |

The core's own rows in the same run are given in the next table (`signoff/tsura_core.toml`, extracted
core; the wire budget does not depend on the corner).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Core: differential conductance across each pair at 15 GHz, code 31 (the -1 dB crossing needs about -0.65 mS) | at most -0.8 | -1.0351 | mS | ss_hot | -1.3984 | -1.0351 | met |
| Core: wiring at each x node, to ground plus twice its partner coupling, the worst | at most 12 | 9.994 | fF | tt | 9.994 | 9.994 | met |
| Core: uncancelled differential coupling between the x1 and x2 nets | at most 0.2 | 0.05073 | fF | tt | 0.05073 | 0.05073 | met |
| Core: wiring at each tail node, cascode drain included, the worst | at most 20 | 15.11 | fF | tt | 15.11 | 15.11 | met |

Trimmed codes in that run: 14 at tt, 18 at ss_cold and ss_hot, 11 at ff_cold, 10 at ff_hot. The
whole of `make test` (pytest, the layout and both configurations) took 15 min 5 s of wall time and
78.6 CPU-minutes on 8 cores. The kick at code 31 decays at the five corners (bench kick31,
`signoff sim` once a corner on a clean clone of commit 71c8e04, extracted core: -33.4 dB at ss_hot
to -0.40 dB at ff_hot), but at the fast corners its ring falls only about 0.35 dB a nanosecond (a
loaded Q of about 1300 from the fit over 1.4 ns, which the former fit over 3 ns read as about 630);
at the crossing ff, 85 C, 1.08 V, which the sign-off corners do not include, code 31 oscillates
while the trimmed code + 2 is stable (`doc/notes/crossings.md`). Two-tone IIP3
at tt is -14.0 dBm in band and +17.4 dBm out of band (bench iip3; datasheet Section 7).

The drawn core, 103 x 259 um: the pair quad at the top with the two bridges on its axis, the tail
cascodes under it, the common-centroid mirror array, and the switch drivers and pins at the bottom
(`make layout`).

<img src="doc/tsura_core.png" alt="layout of tsura_core" width="240">

## Tools this project needs

- **`signoff`**, the project's sign-off command (`signoff help`). Every simulation, DRC, LVS and
  extraction here runs through it, and its last line is the verdict: **only SIGNOFF PASS is signed
  off**; SIGNOFF OPEN means that all that failed is on the pending list, `signoff/pending`.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (its OSDI models and its KLayout PCells),
  a Python with the klayout module (`$PYTHON_EXE`), Python 3 with numpy, scikit-rf, matplotlib and
  pytest, make.
  `.ci/run` checks for the machine's tools and installs the Python packages (`requirements.txt`).

## The two commands

    make trim     # the production trim on the transistors at tt: the trimmed code and the filter's figures
    make test     # the tests: pytest, the layout, then the whole sign-off of each configuration

Other targets: one per bench (`make kick CORNER=ss_cold`, and `bias_op dac_op ngm_ac ngm_kick startup
kick31 power compression iip3 trim_once terminations_in terminations_out terminations_both ports
model boundary`), `make sim` (every bench at one corner), `make layout`, `make signoff`,
`make lock`, and, outside CI, `make touchstone` (`doc/tsura_tt.s2p`), `make plots` (the datasheet's
plots and `doc/plots.txt`) and `make datasheet RUN="..."` (the datasheet's tables from the last
sign-off run). CI is `.ci/run`: it runs `make test`, prints `signoff/pending` and the wall and CPU time, and
fails unless each configuration ends in SIGNOFF PASS or OPEN.

## Files

| Path | What |
|---|---|
| `cells/tsura_bias.sp` | PTAT weak-inversion beta multiplier (sg13_lv MOS, rppd), start-up |
| `cells/tsura_dac.sp` | 5-bit binary-weighted tail DAC, low-voltage cascode mirror, units switched at their gates |
| `cells/tsura_ngm.sp` | cross-coupled npn13G2 pair, its emitters through Re to a common tail |
| `cells/tsura_res.sp` | the resonator network's kit devices: cmim Cp, Ck, C3, rppd Rn and the feed's Rd, wire loads, with a pin at each coil terminal |
| `cells/tsura_coils.sp` | the lumped coupled coil (L2, L3, Q = 10, k, C1, C2) of one resonator and copy, the specification's coil model outside the drawn blocks, placed four times by `cells/tsura.sp`, and the centre-tapped feed coil that feeds the pairs' collectors, placed twice; listed by no configuration |
| `cells/tsura_core.sp`, `cells/tsura.sp` | the levels above: the core (DAC, pairs and the bridges between the resonators) and the macro |
| `layout/tsura_core.py` | the drawn core (klayout.db and the kit's PCells); `make layout` writes `build/layout/tsura_core.gds` and `doc/tsura_core.png` |
| `benches/` | ngspice decks and the command benches (`trim_search.py`, `kick.py`, `terminations.py`, `ports.py`, `trim_once.py`, `compression.py`, `iip3.py`, `wire_budget.py`, `model_bench.py`, `boundary.py`, `touchstone.py`, `ring.py`); `doc/benches.md` says what each does |
| `trim/procedure.py` | the production trim procedure and the band figures |
| `model/` | the Python model: the resonance equations, the nodal solution of the differential network, the core's admittance and noise tables, natural modes with any port termination, the ports' reflection, trim, noise and yield (`doc/notes/model.md`) |
| `tests/` | pytest: the trim procedure, the kick bench on synthetic records, the wire budget, the model and its port terminations, IIP3, trim once, the Touchstone conversion, the plots; `tests/cases/`: inputs written for the tests; `tests/faults/`: planted faults (patches) |
| `signoff/` | `tsura.toml` (the macro), `tsura_core.toml` (the drawn core), `tsura.limits.toml` (the locked limits), `pending` |
| `doc/datasheet.md` | the datasheet; its table is written by `doc/datasheet_tables.py`, its plots by `doc/plots.py` (record in `doc/plots.txt`) |
| `doc/tsura_tt.s2p` | Touchstone view: differential-mode S-parameters of the trimmed filter at tt, 100-ohm reference (generated by `benches/touchstone.py`) |
| `doc/design_review.rst` | the review table: each finding, its fix and what covers it |
| `doc/notes/` | design notes and design failures, with cause and fix |

Ports of the macro (`cells/tsura.sp`): `inp inn outp outn code4 code3 code2 code1 code0 vdd vss`.
The code pins are static CMOS levels in the vdd domain, code4 the MSB; code 0 is the least gain.
