# Run time of the model and compression benches

The model bench (`benches/model_bench.py`) runs at tt for row model_agreement, at ss_cold for the
stretch row model_yield, and again at tt for each planted fault whose row is model_agreement. The
compression bench (`benches/compression.py`) runs at tt for the stretch row input_p1db. These were
the longest single runs of the sign-off. This note records where their time went, what was changed,
and the CPU time and figures before and after.

## Runs

Every run below is `signoff sim signoff/tsura.toml BENCH --corner CORNER --samples 0`, with the
extracted core and tsura_bias and tsura_res as schematics, ngspice 45, on a machine of 8 cores that
other jobs shared. CPU is the user time that `/usr/bin/time -v` gives for the whole `signoff sim`
command, and wall the elapsed time. The load from other jobs changed from run to run, and the CPU
time of one run varied by up to 30 % with it. The before and after runs were therefore made on two
copies of one commit, c516b0d, one of them with these changes, two runs at a time.

## Where the time went

The bench logs and the times of the files in each run folder give the following split before the
changes (commit c516b0d, whose trim sweep already sets the codes by `alter`):

| Run | Part | Time |
|---|---|---|
| model, tt | core block runs at 0 C and 85 C, nine codes, each 4 AC and 4 .noise runs | 30 s, 22 s |
| model, tt | trim sweep | 13 s |
| model, tt | survey of 83 port terminations (Python) | 23 s |
| model, tt | macro .noise run, 4-port run, kit run, the model's bands and modes, signoff's own work | about 9 s |
| model, ss_cold | core block runs at 0 C and 85 C | 29 s, 36 s |
| model, ss_cold | trim sweep, survey | 11 s, 23 s |
| model, ss_cold | 40 mismatch block runs (five codes, 4 AC runs a code) | 294 s |
| model, ss_cold | 1000 model samples for the yield (Python) | 68 s |
| compression, tt | trim sweep | 14 s |
| compression, tt | 19 transients, -36 to 0 dBm, about 9 s each | 176 s |

Test decks cut from these runs (the mismatch block run of seed 1 at ss_cold, the 0 C block run at
tt) showed what one step costs: loading the netlist 0.6 s, a `reset` 0.7 s, because it reads and
expands the whole netlist again, and an operating point 0.1 to 0.5 s, because every one goes through
dynamic gmin stepping. A 400-point AC run adds about 0.1 s. A .noise run makes its own operating
point, and a run of 400 points cost about twice one of 58 points. In the survey, half of the Python
time was spent in the table's cubic pieces (`predict.spline_at_s`), and a fifth in `numpy.clip` on
scalars.

## What was changed

The changes leave the benches' judgement as it was. The model bench's changes are these:

- Each code is set by `alter` on the five code-pin sources (`code_alters`, as in the trim sweep)
  instead of `alterparam` and `reset`. The mismatch block run of seed 1 gave the same Z values both
  ways, to the 15 digits written, so the sample's mismatch is kept; the run went from 6.6 s to 4.1 s.
- One `op` a code before its four .noise runs, in place of one before each; the densities are the
  same to the last digit.
- The core's noise is measured every 0.7 GHz (58 points) and taken linearly onto the 0.1 GHz grid
  (`doc/notes/model.md` gives the error).
- At a corner whose temperature is an end of the table's range (ss_cold, 0 C), only that end's block
  run is made: the other enters the table with a weight of zero.
- The mismatch block runs, which have no noise, read Y from one S-parameter run a code, one
  operating point instead of four (`doc/notes/model.md`). A run takes 2 to 3 s instead of 6 to 9 s.
- In `model/predict.py`, the scalar `numpy.clip` calls of the cubic pieces are `min` and `max`. The
  survey's results are unchanged (model_terminations.txt and model_codes.txt are byte-identical), and
  it takes 21 s instead of 23 s.

The compression bench runs one ngspice run a power and stops at the first power whose gain has
fallen by 1 dB, where it interpolates P1dB as before. At tt it now runs 9 powers (-36 to -20 dBm)
in place of 19. On two copies of commit f505b06, and again on two of c516b0d, the waveforms of
these nine powers were byte-identical to those of the full sweep.

Two further cuts were tried on the waveforms of the full sweep and rejected. A time step of a
thirtieth of the period in place of a fortieth moved P1dB from -20.837 to -20.993 dBm. Ending the
window at 2.5 ns in place of 3 ns (computed from the 3 ns waveforms) moved P1dB by about 0.01 dB,
and at 2 ns by 0.08 dB, because the gains at the higher powers still move by up to 0.02 dB between
2.5 and 3 ns.

The time caps in `signoff/tsura.toml` are 15 minutes for the model bench (was 25) and 10 minutes
for compression (was 15).

## CPU time before and after

The following table gives the CPU time and, in brackets, the wall time of each run on commit
c516b0d without and with the changes.

| Run | Before | After |
|---|---|---|
| model, tt | 96 s (1:37) | 77 s (1:18) |
| model, ss_cold | 448 s (7:46) | 174 s (3:04) |
| compression, tt | 192 s (3:13) | 111 s (1:51) |

The three runs took 736 CPU-seconds before and 361 after. Each planted fault whose row is
model_agreement runs the model bench at tt once more, about 19 s less than before.

After the changes, the model bench at tt spends 32 s in the core's block runs, 15 s in the trim
sweep and 21 s in the survey. At ss_cold it spends 17 s in the block run, 12 s in the sweep, 21 s in
the survey, 79 s in the 40 mismatch runs and 58 s in the yield's samples. The compression bench
spends 16 s in the trim sweep and about 92 s in its nine transients.

## Figures before and after

The figures that rows read are the same to the printed digits, in the runs of the table above. The
table below lists them with the design figures that moved at all.

| Figure | Corner | Before | After |
|---|---|---|---|
| model.err_db | tt | 0.0580794 | 0.0580794 |
| model.f0_err_pct | tt | 0.140403 | 0.140403 |
| model.err_db | ss_cold | 0.0116475 | 0.0116475 |
| model.f0_err_pct | ss_cold | 0.0933278 | 0.0933278 |
| model.yield_pct | ss_cold | 100 (trimmed codes 17 to 19) | 100 (trimmed codes 17 to 19) |
| model.noise_err_db | tt | 0.035612 | 0.035608 |
| model.noise_err_db | ss_cold | 0.0030612 | 0.0030599 |
| compression.p1db_dbm | tt | -20.8369 | -20.8369 |

Every other figure of the model bench (noise_nv, noise_model_nv, nf_db, in_noise_dbm, ring_q,
ring_ghz, model_worst_q, model_worst_sigma, model_worst_ghz, sdd11_max, sdd22_max, mu_min,
sdd11_model, sdd22_model, mu_model, sdd11_err, rppd_noise_pct) printed the same at both corners.
The tolerances that these changes were held to are 0.001 dB on err_db, 0.001 % on f0_err_pct,
0.01 dB on P1dB and the noise figures, and an unchanged yield.

## Bench ring failed after its kicks

`make plots` ran bench ring at tt after the collector feed changed, and the bench exited 1 after
all ten kicks with `NameError: name 'run_dir' is not defined`: it wrote its table with
`run_dir()`, which it had never imported from `tsura_bench`. No row reads bench ring, so no CI run
had reached that line. Fix: the import; the rerun wrote `ring.txt` and the datasheet's ring plot
(`signoff sim signoff/tsura.toml ring --corner tt`, extracted core, ring Q 7.7 at code 0 to 12.5 at
code 31).
