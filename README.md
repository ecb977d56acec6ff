# Tsura

Tsura is a trimmed, Q-enhanced second-order bandpass filter at 15 GHz: a hard macro on IHP SG13G2
(1.2 V) for the receiver of a short-range motion-sensing radar. A differential modified
inverting-coupled resonator (MICR) filter sets the passband between 100-ohm differential ports; one
cross-coupled npn13G2 pair per resonator cancels its coil loss; a 5-bit current DAC, fed by a PTAT
beta-multiplier reference, sets the pairs' tail currents; production trim picks the code that brings
the insertion loss to about 0 dB (|S21| at f0 just under -1 dB, then one step back).

```
   vdd ──────────┬──────────────────────────────┬───────────────────────┬─────────┐
                 │                          Rn (N bias)                 │         │
 inp ─Cp─┐  ┌────┴────────────────────┐      │     ┌────────────────────┴──┐      │
 inn ─Cp─┴──┤ resonator 1 (MICR, + −) ├──── N ────┤ resonator 2 (MICR, + −)├──Cp─ outp
            └──────x1p/x1n────────────┘   Ck     └──────x2p/x2n──────────┘ └─Cp─ outn
                      │                                 │
               ┌──────┴──────┐                   ┌──────┴──────┐   cross-coupled npn13G2,
               │   ngm A     │ Rf to vdd          │   ngm B     │   split tails joined by Re–Ce,
               └─tap────tan──┘                   └─tbp────tbn──┘   rppd collector feed Rf
               ┌──┴──────┴────────────────────────────┴──────┴───┐
 code[4:0] ────┤ 5-bit DAC: each tail I0 + code·ILSB (cascoded)   ├── iin ◄── bias: PTAT beta
               └─────────────────────────────────────────────────┘            multiplier + start-up
```

## Results

The specification's table from `signoff run signoff/tsura.toml` (commit 3ae32c0; schematic of the
four leaf cells; five corners from 1.08 V / 0 C slow to 1.32 V / 85 C fast, 40 fixed-seed mismatch
samples at ss_cold). The verdict of that run is not SIGNOFF PASS: the model rows and two planted faults
are open (`signoff/pending`), and rows stated as extracted stand on the schematic until the core is
drawn.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 1. Centre frequency after trim | at least 14, at most 16 | 15.299 | GHz | ff_cold | 14.721 | 15.299 | met on the schematic |
| 2. \|S21\| at centre after trim | at least -3, at most 1 | -1.1518 | dB | ff_hot | -1.1518 | -1.1056 | met on the schematic |
| 3. 3 dB fractional bandwidth after trim | at least 10, at most 30 | 24.852 | % | ss_cold | 23.596 | 24.852 | met on the schematic |
| 4. Rejection at 30 GHz below the peak | at least 25 | 35.056 | dB | ss_hot | 35.056 | 41.505 | met on the schematic |
| Change of \|S21\| for one code step near the trim point | at most 2 | 0.22353 | dB | ff_cold | 0.13352 | 0.22353 | met on the schematic |
| 5. 1 mV differential kick at trimmed code + 2: late over early amplitude | at most 0 | -9.5278 | dB | ss_hot | -13.152 | -9.5278 | met on the schematic |
| 5. Kick decays, every one of 40 mismatch samples | at most 0 | -9.7883 | dB | ss_cold sample 8 | -9.9018 | -9.7883 | met on the schematic |
| 5. Reference current after a supply ramp over its operating point | at least 0.9, at most 1.1 | 1 |  | tt | 1 | 1 | met on the schematic |
| 5. Reference starts, every one of 40 mismatch samples | at least 0.9, at most 1.1 | 1 |  | ss_cold sample 1 | 1 | 1 | met on the schematic |
| 6. Samples whose trimmed code meets rows 2 and 5 (38 of 40) | at least 0.95 | 1 |  | ss_cold, mean of 40 samples | 1 | 1 | met on the schematic |
| 7. Supply power at code 31, which bounds every trimmed code | at most 3 | 0.63181 | mW | tt | 0.63181 | 0.63181 | met on the schematic |
| Model \|S21\| at f0 against the transistors, trimmed code | at most 0.5 |  | dB |  |  |  | not measured (not built yet) |
| Input 1 dB compression point (stretch) | at least -20 | -18.467 | dBm | tt | -18.467 | -18.467 | met on the schematic (stretch) |
| Model-predicted yield over 1000 samples (stretch) | at least 99 |  | % |  |  |  | not measured (stretch, not built yet) |

Trimmed codes in that run: 15 at tt, 18 at ss_cold and ss_hot, 13 at ff_cold, 12 at ff_hot (trim
bench). The whole run took 7 min 55 s on 8 cores (38.8 CPU-minutes). The kick at code 31 decays at
every corner (bench kick31, schematic, run once a corner: -9.9 dB at ss_cold to -36.6 dB at ss_hot).

## Tools this project needs

- **`signoff`**, the project's sign-off command (`signoff help`). Every simulation here runs through
  it, and its last line is the verdict: **only SIGNOFF PASS is signed off**; SIGNOFF OPEN means that
  all that failed is on the pending list, `signoff/pending`.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (its OSDI models), Python 3 with pytest, make.
  `.ci/run` checks for the machine's tools and installs the Python packages (`requirements.txt`).

## The two commands

    make trim     # the production trim on the transistors at tt: the trimmed code and the filter's figures
    make test     # the tests: pytest, then the whole sign-off (signoff run signoff/tsura.toml)

Other targets: one per bench (`make kick CORNER=ss_cold`, and `bias_op dac_op ngm_ac ngm_kick startup
kick31 power compression`), `make sim` (every bench at one corner), `make signoff`, `make lock`.
CI is `.ci/run`: it runs `make test`, prints `signoff/pending` and the sign-off's wall time, and
fails on SIGNOFF FAIL or ERROR.

## Files

| Path | What |
|---|---|
| `cells/tsura_bias.sp` | PTAT weak-inversion beta multiplier (sg13_lv MOS, rppd), start-up |
| `cells/tsura_dac.sp` | 5-bit binary-weighted tail DAC, low-voltage cascode mirror, units switched at their gates |
| `cells/tsura_ngm.sp` | cross-coupled npn13G2 pair, split tails joined by Re–Ce, rppd feeds |
| `cells/tsura_res.sp` | differential MICR network: lumped coils (Q = 10), cmim Cp, Ck, C3, Rn |
| `cells/tsura_core.sp`, `cells/tsura.sp` | the levels above: the core (DAC + pairs) and the macro |
| `benches/` | ngspice decks and the command benches (`trim_search.py`, `kick.py`, `compression.py`) |
| `trim/procedure.py` | the production trim procedure and the band figures |
| `tests/` | pytest: the trim procedure, the kick bench; `tests/faults/`: planted faults (patches) |
| `signoff/` | `tsura.toml` (benches, cells, faults), `tsura.limits.toml` (the locked limits), `pending` |
| `docs/review.md` | the design review's findings and what covers each |
| `docs/notes/` | design failures, with cause and fix |

Ports of the macro (`cells/tsura.sp`): `inp inn outp outn code4 code3 code2 code1 code0 vdd vss`.
The code pins are static CMOS levels in the vdd domain, code4 the MSB; code 0 is the least gain.
