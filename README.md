# Tsura

Tsura is a trimmed, Q-enhanced second-order bandpass filter at 15 GHz: a hard macro on IHP SG13G2
(1.2 V) for the receiver of a short-range motion-sensing radar. A differential modified
inverting-coupled resonator (MICR) filter sets the passband between 100-ohm differential ports; one
cross-coupled npn13G2 pair per resonator cancels its coil loss; a 5-bit current DAC, fed by a PTAT
beta-multiplier reference, sets the pairs' tail currents; production trim picks the code that brings
the insertion loss to about 0 dB (|S21| at f0 just under -1 dB, then one step back). Two resistor
bridges between the resonators' open ends keep either port from reflecting more than it receives,
so the macro stays stable when a neighbour leaves one port open, shorted or reactive. A pin pd
powers it down for a duty-cycled radar. Every block but the coils is drawn: the core (DAC, tails,
both pairs and the bridges, in common centroid), the reference (its K = 8 pair in common centroid)
and the resonator's capacitors and resistors, mirror-symmetric; the coils stay the specification's
lumped model. The datasheet is [`doc/datasheet.md`](doc/datasheet.md).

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
                                                                            ▲ pd (high = off)
```

## Results

The specification's table below is the spec table of `signoff run signoff/tsura.toml` in the
sign-off run: the CI run (`.ci/run`) on a clean clone of commit 621dc9f, five corners from
1.08 V / 0 C slow to 1.32 V / 85 C fast, and 40 fixed-seed mismatch samples at ss_cold. Every
block of the macro but the coils is drawn, and the benches simulate the extracted layouts of the
core (`layout/tsura_core.py`), the reference (`layout/tsura_bias.py`) and the resonator's kit
devices (`layout/tsura_res.py`); the coils and feed coils are the lumped model of
`cells/tsura_coils.sp`, and the wires between the blocks estimated loads (`cells/tsura.sp`). Every
row of the specification is met, the stretch row on compression among them. The kick rows judge
the 15 GHz ring's decay from 0.1 to 0.3 ns to 1.0 to 1.2 ns after the kick, and a second, 40 ns run
for growth, latch and rest (`doc/benches.md`). The model rows compare the Python model with the
transistors at tt, and the model's yield is an estimate over 1000 model samples at ss_cold
(`doc/notes/model.md`). The rows after the specification's are the project's own design rows:
stability with each port, and with both, open, shorted, 150 fF or 1 nH; no port reflecting more
than it receives; the code trimmed once at 27 C and 1.2 V; power-down (supply current with pd high,
wake-up, and a kick after either transition, `doc/notes/power-down.md`); the DAC's monotonicity
through the macro; and the model's f0.

What stays open is listed in `signoff/pending`: with both ports at 1 nH, or both shorted, the macro
oscillates (row terminations_both, after three recorded attempts; the datasheet gives the
resistance that the other port needs when one is reactive); six planted faults are listed misses
(`no_startup`; `negative_conductance` and `c3_wrong_line`, which the trim absorbs; and
`coil_lines_swapped` against rows 1 and 2 and the model row, which leaves no crossing at any
corner); and the wake-up at code 31 (0.95 to 1.36 µs, printed and not gated) is over the 1 µs that
the trimmed code meets. Five fault entries are caught: `bias_resistor_open` and `pd_header_shorted`
(slips in the drawn reference, rows reference_starts and pd_current_tt), `bridge_open` (a slip in
the drawn core, row port_reflection), `code_bits_swapped` (row dac_monotonic) and `c3_wrong_line`
(a slip in the drawn resonator block) against the model's f0. The run ended this configuration in
SIGNOFF OPEN, and each drawn block's own configuration in SIGNOFF PASS: zero DRC errors, an LVS
match and its rows met. The whole of `make test` (pytest, the layouts and the four configurations)
took 20 min 25 s of wall time and 134.1 CPU-minutes on 8 cores.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 1. Centre frequency after trim | at least 14, at most 16 | 15.361 | GHz | ff_hot | 14.685 | 15.361 | met |
| 2. \|S21\| at centre after trim | at least -3, at most 1 | -1.2755 | dB | ff_cold | -1.2755 | -1.0151 | met |
| \|S21\| at centre after trim, typical | at least -3, at most 1 | -1.1086 | dB | tt | -1.1086 | -1.1086 | met |
| 3. 3 dB fractional bandwidth after trim | at least 10, at most 30 | 17.388 | % | ff_hot | 17.388 | 20.267 | met |
| 4. Rejection at 30 GHz below the peak | at least 25 | 34.944 | dB | ss_hot | 34.944 | 36.367 | met |
| Change of \|S21\| for one code step near the trim point | at most 2 | 0.31968 | dB | ff_cold | 0.10422 | 0.31968 | met |
| 5. 1 mV differential kick at trimmed code + 2: late over early amplitude | at most 0 | -35.158 | dB | ff_hot | -41.949 | -35.158 | met |
| 5. Kick decays, every one of 40 mismatch samples | at most 0 | -40.974 | dB | ss_cold sample 9 | -42.24 | -40.974 | met |
| 5. Reference current after a supply ramp over its operating point | at least 0.9, at most 1.1 | 1 |  | tt | 1 | 1 | met |
| 5. Reference starts, every one of 40 mismatch samples | at least 0.9, at most 1.1 | 1 |  | ss_cold sample 1 | 1 | 1 | met |
| 6. Samples whose trimmed code meets rows 2 and 5 (38 of 40) | at least 0.95 | 1 |  | ss_cold, mean of 40 samples | 1 | 1 | met |
| 7. Supply power at code 31, which bounds every trimmed code | at most 3 | 0.63248 | mW | tt | 0.63248 | 0.63248 | met |
| Model \|S21\| at f0 against the transistors, trimmed code | at most 0.5 | 0.034643 | dB | tt | 0.034643 | 0.034643 | met |
| Input 1 dB compression point (stretch) | at least -20 | -15.034 | dBm | tt | -15.034 | -15.034 | met (stretch) |
| Model-predicted yield over 1000 samples (stretch) | at least 99 | 100 | % | ss_cold | 100 | 100 | met (stretch) |
| Kick at trimmed code + 2, input open, shorted, 150 fF or 1 nH, output 100 ohm: worst late over early | at most 0 | -14.812 | dB | ff_hot | -18.307 | -14.812 | met |
| Kick at trimmed code + 2, output open, shorted, 150 fF or 1 nH, input 100 ohm: worst late over early | at most 0 | -14.79 | dB | ff_hot | -18.291 | -14.79 | met |
| Kick at trimmed code + 2, both ports open, shorted, 150 fF or 1 nH: worst late over early | at most 0 | 52.37 | dB | ff_hot | 49.43 | 52.37 | missed |
| Largest \|Sdd11\|, \|Sdd22\| from 0.1 to 40 GHz, trimmed code and code + 2 | at most 1 | 0.99971 |  | ff_cold | 0.9995 | 0.99971 | met |
| 2. \|S21\| at centre, code trimmed once at 27 C and 1.2 V, at the corner's supply and temperature | at least -3, at most 1 | -0.77649 | dB | ff_hot | -1.1625 | -0.77649 | met |
| 5. Kick at the once-trimmed code + 2, at the corner's supply and temperature: late over early | at most 0 | -34.385 | dB | ff_hot | -42.597 | -34.385 | met |
| Supply current with pd high: operating point and end of the assert run, trimmed code and code 31 | at most 10 | 4.813 | uA | ff_hot | 0.017752 | 4.813 | met |
| Supply current with pd high at typical: operating point and end of the assert run | at most 1 | 0.14756 | uA | tt | 0.14756 | 0.14756 | met |
| Wake-up at the trimmed code: pd edge (kit inverter) to Iref and the four collector feeds within 1 % | at most 1 | 0.7325 | us | ss_cold | 0.27158 | 0.7325 | met |
| Kick from the state at the end of the release run, trimmed code and code 31: late over early | at most 0 | -19.722 | dB | ff_cold | -37.421 | -19.722 | met |
| Kick from the state at the end of the assert run, trimmed code and code 31: late over early | at most 0 | -46.431 | dB | ff_hot | -49.266 | -46.431 | met |
| Least rise of \|S21\| at f0 for one code step, codes 0 to crossing + 1 | at least 0.08 | 0.10041 | dB | ss_hot | 0.10041 | 0.26651 | met |
| Model f0 against the transistors' at the trimmed code, magnitude | at most 0.5 | 0.31376 | % | tt | 0.31376 | 0.31376 | met |

The drawn blocks' own rows in the same run (`signoff/tsura_core.toml`, `signoff/tsura_bias.toml`,
`signoff/tsura_res.toml`; the wire budget does not depend on the corner):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Core: differential conductance across each pair at 15 GHz, code 31 (the -1 dB crossing needs about -0.62 mS at tt; the limit keeps the former margin of 1.23) | at most -0.76 | -0.89925 | mS | ss_hot | -1.1766 | -0.89925 | met |
| Core: wiring at each x node, to ground plus twice its partner coupling, the worst | at most 12 | 7.804 | fF | tt | 7.804 | 7.804 | met |
| Core: uncancelled differential coupling between the x1 and x2 nets | at most 0.2 | 0.05072 | fF | tt | 0.05072 | 0.05072 | met |
| Core: wiring at each tail node, cascode drain included, the worst | at most 20 | 18.69 | fF | tt | 18.69 | 18.69 | met |
| Reference alone: Iref into the DAC's input replica, at most 10 % beyond the schematic's range at the five corners (7.56 uA at ss_cold, 14.14 uA at ff_hot: bias_op on cells/tsura_bias.sp) | at least 6.8, at most 15.6 | 7.5569 | uA | ss_cold | 7.5569 | 14.14 | met |
| Resonator devices alone: the largest capacitance difference between mirrored pins (one resonator detuned against the other) | at most 0.5 | 0.0281 | fF | tt | 0.0281 | 0.0281 | met |

Trimmed codes in that run: 9 at tt, 14 at ss_cold and ss_hot, 5 at ff_cold and ff_hot, 13 to 15 over
the 40 samples at ss_cold. The supply current with pd high is 0.148 µA at tt and at most 4.81 µA
(ff_hot); the wake-up at the trimmed code takes 0.27 to 0.73 µs. At code 31 the kick decays at the
five corners, from -19.7 dB (ff_cold) to -37.4 dB (ss_hot) (bench kick31, `signoff sim` at commit
621dc9f). Two-tone IIP3 at tt is -8.6 dBm in band and +23.6 dBm out of band (bench iip3,
`signoff sim` at the same commit; datasheet Section 7).

The floorplan places the three drawn blocks (the core 103.0 x 254.4 um, the reference 52.8 x
83.8 um, the resonator's devices 113.2 x 21.3 um) and shows where the coils attach; the coils'
outlines are not drawn to any inductance (`make floorplan`, `make layout`).

<img src="doc/floorplan.png" alt="floorplan of the blocks and the coils' terminals" width="360">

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
model boundary powerdown`), `make sim` (every bench at one corner), `make layout`, `make floorplan`, `make signoff`,
`make lock`, and, outside CI, `make touchstone` (`doc/tsura_tt.s2p`), `make plots` (the datasheet's
plots and `doc/plots.txt`) and `make datasheet RUN="..."` (the datasheet's tables from the last
sign-off run). CI is `.ci/run`: it runs `make test`, prints `signoff/pending` and the wall and CPU time, and
fails unless each configuration ends in SIGNOFF PASS or OPEN.

## Files

| Path | What |
|---|---|
| `cells/tsura_bias.sp` | PTAT weak-inversion beta multiplier (sg13_lv MOS, rppd), start-up, power-down header and clamps |
| `cells/tsura_dac.sp` | 5-bit binary-weighted tail DAC, low-voltage cascode mirror, units switched at their gates |
| `cells/tsura_ngm.sp` | cross-coupled npn13G2 pair, its emitters through Re to a common tail |
| `cells/tsura_res.sp` | the resonator network's kit devices: cmim Cp, Ck, C3, rppd Rn and the feed's Rd, with a pin at each coil terminal |
| `cells/tsura_coils.sp` | the lumped coupled coil (L2, L3, Q = 10, k, C1, C2) of one resonator and copy, the specification's coil model outside the drawn blocks, placed four times by `cells/tsura.sp`, and the centre-tapped feed coil that feeds the pairs' collectors, placed twice; listed by no configuration |
| `cells/tsura_core.sp`, `cells/tsura.sp` | the levels above: the core (DAC, pairs and the bridges between the resonators) and the macro, with the wire loads between the blocks |
| `layout/tsura_core.py`, `layout/tsura_bias.py`, `layout/tsura_res.py` | the drawn blocks (klayout.db and the kit's PCells); `make layout` writes `build/layout/CELL.gds` and `doc/CELL.png` |
| `doc/floorplan.py` | the floorplan of the three blocks and the coils' terminals, `doc/floorplan.png` (`make floorplan`) |
| `benches/` | ngspice decks and the command benches (`trim_search.py`, `kick.py`, `terminations.py`, `ports.py`, `trim_once.py`, `compression.py`, `iip3.py`, `wire_budget.py`, `model_bench.py`, `boundary.py`, `touchstone.py`, `ring.py`, `powerdown.py`); `doc/benches.md` says what each does |
| `trim/procedure.py` | the production trim procedure and the band figures |
| `model/` | the Python model: the resonance equations, the nodal solution of the differential network, the core's admittance and noise tables, natural modes with any port termination, the ports' reflection, trim, noise and yield (`doc/notes/model.md`) |
| `tests/` | pytest: the trim procedure, the kick bench on synthetic records, the wire budget, the model and its port terminations, IIP3, trim once, the Touchstone conversion, the plots; `tests/cases/`: inputs written for the tests; `tests/faults/`: planted faults (patches) |
| `signoff/` | `tsura.toml` (the macro), `tsura_core.toml`, `tsura_bias.toml` and `tsura_res.toml` (the drawn blocks alone), `tsura.limits.toml` (the locked limits), `pending` |
| `doc/datasheet.md` | the datasheet; its table is written by `doc/datasheet_tables.py`, its plots by `doc/plots.py` (record in `doc/plots.txt`) |
| `doc/tsura_tt.s2p` | Touchstone view: differential-mode S-parameters of the trimmed filter at tt, 100-ohm reference (generated by `benches/touchstone.py`) |
| `doc/design_review.rst` | the review table: each finding, its fix and what covers it |
| `doc/notes/` | design notes and design failures, with cause and fix |

Ports of the macro (`cells/tsura.sp`): `inp inn outp outn code4 code3 code2 code1 code0 pd vdd vss`.
The code pins and pd are static CMOS levels in the vdd domain, code4 the MSB; code 0 is the least
gain; pd high powers the macro down.
