# Tsura: the project's review table

Each finding of the plan's design review (`../shared/design-review.md`, R1 to R9) and each case of
the second review of the plan (issue 4), with the test, run or row of this project that covers it,
or why none does yet. "Run" names a bench of `signoff/tsura.toml`, its corner and the netlist
(schematic of the four leaf cells unless it says otherwise).

## Design review of the plan

| Finding | What covers it | State |
|---|---|---|
| R1. The pair latches at DC | `cells/tsura_ngm.sp`: split tails and a series Re–Ce between the emitters. The kick bench's latch check (the end and the late window within 1 mV of the operating point, `benches/kick.py`) at every corner and on 40 samples at ss_cold (rows kick_decays, kick_decays_mismatch); the kick bench logs vd0, the operating point's differential collector voltage of each pair. Planted case: `tests/faults/dc_coupled_emitters.patch` (Ce shorted: the loop gets DC gain) must fail spec:kick_decays. | covered: caught at all five corners in the second sign-off run (`docs/notes/faults-first-cut.md`); code-31 stability of the whole macro: bench kick31, run once a corner, decays at all five (−9.9 dB at ss_cold to −36.6 dB at ss_hot); no row gates it |
| R2. Node N and its lines float at DC | `cells/tsura_res.sp`: Rn (rppd, 20.5 kΩ) from N+ and N− to vdd. The command benches fail a run whose operating point falls back to a transient (`benches/tsura_bench.py`, FATAL). | covered; the macro's operating point converges with ngspice's dynamic gmin stepping (a Newton aid, not the transient fallback) at every corner: see `docs/notes/integration-first-cut.md` |
| R3. The kick bench could pass a growing, oscillating or latched circuit | `benches/kick.py`: from the operating point at min(code + 2, 31); trap with tmax 2 ps; peak of \|vd − vd0\|; a quiet pre-kick window; early 8–10 ns and late 18–20 ns after the kick (issue 4, case 1); the end within 1 mV; 20 ns; the reference's ramp as a separate run of tsura_bias alone. Planted case `tests/faults/negative_conductance.patch` (ideal −0.5 mS across x1p/x1n). | covered for the growing, oscillating and latched cases by `tests/test_kick_bench.py`; the planted case is caught at ss_cold only and stays a listed miss (the pending list, `docs/notes/faults-first-cut.md`) |
| R4. The start-up check could pass a dead reference | `benches/startup.sp`: 0 when the forced Iref is under half of n·VT·ln K/R; istart_ratio printed; ramps of 10 ns and 1 ms; tsura_bias alone, loaded by a replica of the DAC's input branch. Planted cases: `tests/faults/no_startup.patch` (start-up device removed), `tests/faults/bias_resistor_open.patch` (guard). | no_startup is a listed miss (the kit's models start the loop without it); bias_resistor_open is caught |
| R5. Trim failures give stale values or void a sample | `benches/tsura_bench.py`: `wrdata` of each code's raw S21, figures in Python (`trim/procedure.py`: a band with an edge outside the sweep is missing); `benches/kick.py` prints pass = 0, kicks code 31 and exits 0 on a failed trim; the step span clamped to 0..31. Tests: `tests/test_trim.py` (missing below and at crossing + 1, no crossing, code 0 above −1 dB, rising, falling and shuffled order, both ends of the step span, band edges outside the sweep). | covered; the kick bench's failure path on a canned failing sweep: `tests/test_kick_bench.py` (no crossing and code 0 above −1 dB print pass = 0, kick code 31, exit 0) |
| R6. A lone max of 0 dB and printed signs | `signoff/tsura.toml`: the kick bench lists decay_db in `as_printed`; step_db and err_db are magnitudes. Row kick_decays at tt. | covered |
| R7. The model-agreement budget | the model reads the core's complex admittance (issue 3) | not built yet: pending rows tsura:spec:model_agreement and `model` |
| R8. The P1dB stretch row | `benches/compression.py` (stretch row input_p1db); Re = 128 Ω in `cells/tsura_ngm.sp` | covered: see the README's table |
| R9. Run time | CI prints the sign-off's wall time; the kick runs from the operating point; `minutes` caps on every bench | covered: the second whole sign-off run took 7 min 55 s on 8 cores (38.8 CPU-minutes, so about 20 minutes on 2); one kick run about 40 CPU-seconds (kick, tt) |

## Second review of the plan (issue 4)

| Case | Held for the plan? | What covers it |
|---|---|---|
| 1. The kick figure can pass an oscillation that is still growing: a ratio whose early window holds the kick's own response (0.7 mV) passes a mode growing from 0.1 mV with a 12 ns time constant at about −3 dB. | yes | fixed in `benches/kick.py`: early window 8–10 ns and late 18–20 ns after the kick, each resonator; amplitudes under a floor of 1 nV count as decayed (the run's rest level before the kick is about 0.2 pV, kick bench, tt). The growing mode of the case reads about +7 dB: `tests/test_kick_bench.py::test_issue_4_case_1_a_mode_still_growing_fails`. |
| 2. The codes, kick and ramp of one sample could come from different random chips. | no for the trim sweep, yes for the ramp | signoff keeps a run's mismatch across alterparam and reset (`signoff help spec`), and a run was checked: the trim sweep prints one HBT's area draw after each of its 32 codes, all equal. The kick's separate run at the same seed and netlist draws the same values. The reference's ramp: tsura_bias is the first instance of the macro (`cells/tsura.sp`) and of the startup deck, so it draws the same devices first. `benches/kick.py` prints a draw of the reference in the sweep, the kick and the ramp, and one of pair A in the sweep and the kick, and fails the run when any differs (`tests/test_kick_bench.py::test_draws_that_differ_between_runs_fail_the_run`); in the second sign-off run every ss_cold sample printed one reference draw, e.g. −0.00050536 V in sample 1, identical in the sweep, the kick and the ramp. |
