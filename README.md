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
run (`.ci/run`) on a clean clone of commit 477b6c2: five corners from 1.08 V / 0 C slow to
1.32 V / 85 C fast, and 40 fixed-seed mismatch samples at ss_cold. The core (DAC, tails, pairs and
the bridges between the resonators) is the extracted layout of `layout/tsura_core.py`; the bias and
the resonator's kit devices stay schematics with estimated wire loads, which is why signoff writes
"on the schematic" after each status, and the coils and feed coils are lumped models
(`cells/tsura_coils.sp`). Every row of the specification is met, the stretch row on compression
among them. The kick rows judge the 15 GHz ring's decay from 0.1 to 0.3 ns to 1.0 to 1.2 ns after
the kick, and a second, 40 ns run for growth, latch and rest (`doc/benches.md`). The model row
compares the Python model with the transistors at tt, and the model's yield is an estimate over
1000 model samples at ss_cold (`doc/notes/model.md`). The last eight rows are the project's own
design rows beyond the specification: stability with each port, and with both, open, shorted,
150 fF or 1 nH, no port reflecting more than it receives, the code trimmed once at 27 C and 1.2 V
judged at each corner (`doc/notes/terminations.md`), the DAC's monotonicity through the macro, and
the model's f0.

What stays open is listed in `signoff/pending`: with both ports at 1 nH, or both shorted at four
of the five corners, the macro oscillates (row terminations_both, after three recorded attempts;
the datasheet gives the resistance that the other port needs when one is reactive), and six
planted faults are listed misses (`no_startup`; `negative_conductance` and `c3_wrong_line`, which
the trim absorbs; and `coil_lines_swapped` against rows 1 and 2 and the model row, which the trim
absorbs at the fast corners and which leaves no crossing at the others). The other four fault
entries are caught: `bias_resistor_open`, `bridge_open` (a layout slip that opens one bridge, row
port_reflection), `code_bits_swapped` (row dac_monotonic) and `c3_wrong_line` against the model's
f0. In the run on 477b6c2 the verdict of this configuration was SIGNOFF FAIL, because
`coil_lines_swapped_model` had become a miss not yet listed in `signoff/pending`. With it listed, the CI run on a clean clone
of commit 531fa78 ends this configuration in SIGNOFF OPEN with the same spec tables (13 min 52 s of
wall time, 81.0 CPU-minutes on 8 cores). The
core's own configuration, `signoff/tsura_core.toml`, ended in SIGNOFF PASS: zero DRC errors, an LVS
match, and its rows met.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 1. Centre frequency after trim | at least 14, at most 16 | 15.373 | GHz | ff_cold | 14.691 | 15.373 | met on the schematic |
| 2. \|S21\| at centre after trim | at least -3, at most 1 | -1.1749 | dB | ff_hot | -1.1749 | -1.0123 | met on the schematic |
| \|S21\| at centre after trim, typical | at least -3, at most 1 | -1.1121 | dB | tt | -1.1121 | -1.1121 | met on the schematic |
| 3. 3 dB fractional bandwidth after trim | at least 10, at most 30 | 18.127 | % | ff_cold | 18.127 | 20.761 | met on the schematic |
| 4. Rejection at 30 GHz below the peak | at least 25 | 34.331 | dB | ss_cold | 34.331 | 35.492 | met on the schematic |
| Change of \|S21\| for one code step near the trim point | at most 2 | 0.31726 | dB | ff_cold | 0.10941 | 0.31726 | met on the schematic |
| 5. 1 mV differential kick at trimmed code + 2: late over early amplitude | at most 0 | -35.064 | dB | ff_cold | -42 | -35.064 | met on the schematic |
| 5. Kick decays, every one of 40 mismatch samples | at most 0 | -39.864 | dB | ss_cold sample 24 | -42.702 | -39.864 | met on the schematic |
| 5. Reference current after a supply ramp over its operating point | at least 0.9, at most 1.1 | 1 |  | tt | 1 | 1 | met on the schematic |
| 5. Reference starts, every one of 40 mismatch samples | at least 0.9, at most 1.1 | 1 |  | ss_cold sample 23 | 1 | 1 | met on the schematic |
| 6. Samples whose trimmed code meets rows 2 and 5 (38 of 40) | at least 0.95 | 1 |  | ss_cold, mean of 40 samples | 1 | 1 | met on the schematic |
| 7. Supply power at code 31, which bounds every trimmed code | at most 3 | 0.63385 | mW | tt | 0.63385 | 0.63385 | met on the schematic |
| Model \|S21\| at f0 against the transistors, trimmed code | at most 0.5 | 0.045699 | dB | tt | 0.045699 | 0.045699 | met on the schematic |
| Input 1 dB compression point (stretch) | at least -20 | -14.905 | dBm | tt | -14.905 | -14.905 | met on the schematic (stretch) |
| Model-predicted yield over 1000 samples (stretch) | at least 99 | 100 | % | ss_cold | 100 | 100 | met on the schematic (stretch) |
| Kick at trimmed code + 2, input open, shorted, 150 fF or 1 nH, output 100 ohm: worst late over early | at most 0 | -15.127 | dB | ff_cold | -20.037 | -15.127 | met on the schematic |
| Kick at trimmed code + 2, output open, shorted, 150 fF or 1 nH, input 100 ohm: worst late over early | at most 0 | -15.142 | dB | ff_cold | -20.025 | -15.142 | met on the schematic |
| Kick at trimmed code + 2, both ports open, shorted, 150 fF or 1 nH: worst late over early | at most 0 | 51.7 | dB | ss_hot | 48.927 | 51.7 | missed on the schematic |
| Largest \|Sdd11\|, \|Sdd22\| from 0.1 to 40 GHz, trimmed code and code + 2 | at most 1 | 0.99972 |  | ff_hot | 0.99951 | 0.99972 | met on the schematic |
| 2. \|S21\| at centre, code trimmed once at 27 C and 1.2 V, at the corner's supply and temperature | at least -3, at most 1 | -1.1217 | dB | ss_hot | -1.1217 | -0.89009 | met on the schematic |
| 5. Kick at the once-trimmed code + 2, at the corner's supply and temperature: late over early | at most 0 | -34.952 | dB | ff_hot | -42.093 | -34.952 | met on the schematic |
| Least rise of \|S21\| at f0 for one code step, codes 0 to crossing + 1 | at least 0.08 | 0.10425 | dB | ss_hot | 0.10425 | 0.27029 | met on the schematic |
| Model f0 against the transistors' at the trimmed code, magnitude | at most 0.5 | 0.096693 | % | tt | 0.096693 | 0.096693 | met on the schematic |

The core's own rows in the same run are given in the next table (`signoff/tsura_core.toml`, extracted
core; the wire budget does not depend on the corner).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Core: differential conductance across each pair at 15 GHz, code 31 (the -1 dB crossing needs about -0.62 mS at tt; the limit keeps the former margin of 1.23) | at most -0.76 | -0.89925 | mS | ss_hot | -1.1766 | -0.89925 | met |
| Core: wiring at each x node, to ground plus twice its partner coupling, the worst | at most 12 | 7.804 | fF | tt | 7.804 | 7.804 | met |
| Core: uncancelled differential coupling between the x1 and x2 nets | at most 0.2 | 0.05072 | fF | tt | 0.05072 | 0.05072 | met |
| Core: wiring at each tail node, cascode drain included, the worst | at most 20 | 18.69 | fF | tt | 18.69 | 18.69 | met |

Trimmed codes in that run: 8 at tt, 12 at ss_cold, 13 at ss_hot, 5 at ff_cold, 4 at ff_hot. The
whole of `make test` (pytest, the layout and both configurations) took 13 min 16 s of wall time and
79.2 CPU-minutes on 8 cores. The collectors are fed by centre-tapped feed coils at the port-side
feeds, and the pairs' emitters run through Re to a common tail (`doc/notes/collector-feed.md`), so
the input P1dB at tt rose from -20.8 dBm to -14.9 dBm, the noise figure fell from 7.9 dB to
6.7 dB, and the kick at code 31 decays at the five corners, from -20.6 dB (ff_cold) to -38.7 dB
(ss_hot), and at the crossing ff, 85 C, 1.08 V, where it oscillated before (bench kick31,
`signoff sim` once a corner on a clean clone of commit 477b6c2, extracted core;
`doc/notes/crossings.md`). Two-tone IIP3 at tt is -9.1 dBm in band and +23.4 dBm out of band (bench iip3, `signoff sim` on the same clone; datasheet Section 7).

The drawn core, 103.0 x 254.4 um: the pair quad at the top with the two bridges on its axis, the
four Re in one row under it, the tail cascodes, the common-centroid mirror array, and the switch
drivers and pins at the bottom (`make layout`).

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
