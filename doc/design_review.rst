Tsura: review table
===================

Each finding of the design reviews, with the case that fails, its severity, the fix or the reason
for none, and the test or run that covers it. R1 to R9 are the findings of the first design review,
D1 to D4 those of the review of the drawn core's design, S1 and S2 the cases of the second design
review, F1 to F7 those of the review of the first cut, X1 and X2 what the runs at the crossings of
the specification's ranges found, M1 to M5 what the model and the views found, T1 the case that
opened the work on port terminations, D5 to D10 the findings of the review of the design beyond the
specification, C1 and C2 what the CI runs of the bridged design found, C3 to C5 what the runs of the
macro with every block drawn found, and D13, D14 and V1 to V4 the findings and cases of the review of the kick,
the faults and linearity, D11 and D12 among them. D15 is the finding of the review of the passives
as they would be drawn, P1 to P7 what the work on it found, and P8 the view that it left stale. A run named "passives run" is the CI run on a clean
clone of commit dee65ac, with the feed spirals, the floorplan's wire loads and every block extracted
(19 min 2 s, 127.3 CPU-minutes on 8 cores; its one failure, the fault ``bridge_open``, is now a listed
miss in ``signoff/pending``). Severity: high, a row or the silicon fails; medium, a check could pass a
failing design or a margin is lost; low, the files or their reading. A run named "sign-off run" is
the CI run (``.ci/run``) on a clean clone of commit 477b6c2 (extracted core, bias and resonator's
kit devices as schematics): SIGNOFF PASS for ``signoff/tsura_core.toml``; for
``signoff/tsura.toml`` every row of the specification met, its stretch row on compression among
them, and, open in ``signoff/pending``, the design row terminations_both and five fault entries
that are listed misses, with a sixth, ``coil_lines_swapped_model``, a miss that the run found and
that ``signoff/pending`` lists since. It took 13 min 16 s of wall time and 79.2 CPU-minutes on 8
cores. The CI run on a clean clone of commit 531fa78, with that row listed, gave the same spec
tables and ended ``signoff/tsura.toml`` in SIGNOFF OPEN (13 min 52 s, 81.0 CPU-minutes). A run
named "drawn-macro run" is the CI run on a clean clone of commit 621dc9f, with the core, the
reference and the resonator's kit devices all extracted: SIGNOFF OPEN for ``signoff/tsura.toml``
(every row of the specification and of power-down met; open in ``signoff/pending`` the design row
terminations_both and six listed fault misses) and SIGNOFF PASS for each drawn block's
configuration, in 20 min 25 s of wall time and 134.1 CPU-minutes on 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 30 29

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The pair latches at DC: a common tail with a resistive feed has DC loop gain gm·Rf > 1.
     - high
     - Split tails with a series Re–Ce between the emitters, later (D11) a feed coil in place of the
       resistive feed, whose DC resistance keeps the loop gain at DC under one with the emitters
       joined through Re to a common tail (``cells/tsura_ngm.sp``).
     - The kick bench's latch check, rows kick_decays and kick_decays_mismatch, and its tests on
       synthetic latches (``tests/test_kick_bench.py``); bench kick31 decays at the five corners and
       at both crossings (D11).
   * - R2
     - Node N and its lines float at DC, so the operating point is singular.
     - high
     - Rn, rppd 20.5 kΩ from N+ and N− to vdd (``cells/tsura_res.sp``).
     - The command benches void a run whose operating point falls back to a transient
       (``benches/tsura_bench.py``); no run of the sign-off run did.
   * - R3
     - The kick bench could pass a growing, oscillating or latched circuit.
     - high
     - Kick from the operating point at min(code + 2, 31), trap; a fine run (2 ps step) judges the
       ring, a coarse run (20 ps step, 40 ns) judges growth, latch within 1 mV and the return to
       rest against the operating point; a quiet pre-kick window (D13, V1).
     - ``tests/test_kick_bench.py`` (a growing ring, a mode growing under the ring, a slow
       low-frequency mode, a real pole, an oscillation running, a latch, runs not at rest); fault
       ``negative_conductance`` is a listed miss since the bridges: the trim absorbs the ideal
       −0.5 mS with a code four to seven steps lower (``signoff/pending``).
   * - R4
     - The start-up check could pass a dead reference.
     - high
     - Guard: 0 when the forced Iref is under half of n·VT·ln K/R; istart_ratio; 10 ns and 1 ms
       ramps on tsura_bias alone.
     - Fault ``bias_resistor_open`` caught; fault ``no_startup`` a listed miss, because this kit's
       reference starts without its start-up device (``signoff/pending``).
   * - R5
     - Trim failures give stale values or void a sample.
     - high
     - Raw S21 by ``wrdata``, figures in Python; pass = 0 and exit 0 on a failed trim; step span
       clamped.
     - ``tests/test_trim.py``; ``tests/test_kick_bench.py`` (failure path).
   * - R6
     - A lone max of 0 dB refuses negative decay figures.
     - medium
     - decay_db in ``as_printed``; step_db and err_db are magnitudes.
     - Row kick_decays judged in the sign-off run.
   * - R7
     - A model built on DC gm spends the model row's budget.
     - medium
     - The model reads the core's complex 4 × 4 admittance against frequency, code and
       temperature from AC block runs of the bias and the extracted core.
     - Row model_agreement: 0.046 dB at tt in the sign-off run; fault ``c3_wrong_line``, caught
       before the bridges (1.20 dB), is a listed miss since (C2).
   * - R8
     - The P1dB stretch row was out of reach at the first design's current.
     - medium
     - Re = 2 × 64 Ω degeneration at first; since D11, Re of about 215 Ω a side to a common tail
       with no resistive feed to cancel.
     - Bench compression: −14.9 dBm at tt in the sign-off run, after the feed coil and common tail
       of D11; −20.8 dBm after the bridges of T1 (CI run on a clean clone of commit 71c8e04) and
       −18.5 dBm before them. The stretch row is met.
   * - R9
     - No run-time budget; the kick as first written would take hours.
     - medium
     - Kick from the operating point; the ramp on tsura_bias alone; ``minutes`` caps.
     - CI prints the wall and CPU time: the sign-off run's ``make test`` took 13 min 16 s and 79.2
       CPU-minutes on 8 cores, the model bench (40 mismatch block runs and 1000 model samples at
       ss_cold), the twelve termination kicks a corner and ten fault entries included (D13).
   * - D1
     - The first 2 × 4 HBT pattern needed eight places and coupled the resonators.
     - high
     - One 2 × 2 cross-quad, one npn13G2 a place; x1 tracks cross both x2 nets alike, vss between.
     - Row x1_x2_uncancelled of ``signoff/tsura_core.toml``: 0.051 fF against 0.2 fF with the
       bridges drawn; LVS match.
   * - D2
     - The configuration could not resolve the drawn core's schematic.
     - high
     - A ``[[cell]]`` entry for tsura_core with its three schematic files; cell lists tsura_bias,
       tsura_core, tsura_res; block decks include their own leaf files.
     - Both configurations in the sign-off run and in CI.
   * - D3
     - Nothing built the GDS for CI or for the layout fault.
     - high
     - ``make signoff`` depends on ``make layout``; the layout faults have ``build = "make layout"``.
     - ``.ci/run`` on a clean clone; fault ``unit_on_wrong_tail`` caught by LVS.
   * - D4
     - The x-node budget counted the partner coupling once.
     - medium
     - Budget: ground plus twice the partner coupling, at most 12 fF, from the extracted netlist.
     - Row x_wire of ``signoff/tsura_core.toml``: 9.99 fF at worst; rejection at 30 GHz 33.7 dB at
       ss_hot after re-centring by the coils (``doc/notes/terminations.md``).
   * - T1
     - With the input port open (a driver powered down or disconnected), the macro at tt, trimmed
       code + 2, oscillated near 1.2 GHz (+161 dB late over early), and with both ports open too.
     - high
     - Ce 99.7 → 39.8 fF, so that the x node keeps more capacitance than the pair's low-frequency
       negative capacitance without Cp; rppd bridges of 709 Ω from x1p to x2p and x1n to x2n, which
       damp every mode below the passband; coils rescaled to 621/138 pH to re-centre f0. Both ports
       shorted or both at 1 nH still oscillate after three recorded attempts: row
       terminations_both is pending (``doc/notes/terminations.md``).
     - Rows terminations_in, terminations_out (met) and terminations_both (pending) at the five
       corners in the sign-off run; kicks of ``benches/terminations.py`` before and after.
   * - D5
     - In power-down the start-up device would inject about 92 µA from pb into nb, fighting the
       switches that hold the loop off.
     - high
     - Fixed: a PMOS header between vdd and the loop's rail vb (gate pd) opens the injection path
       at its source, with xm4's diode, while the pull-up keeps x high at tt and the slow corners,
       so the start-up fires on the release (``cells/tsura_bias.sp``, ``doc/notes/power-down.md``).
     - Rows pd_current and pd_current_tt (bench powerdown) at every corner in the drawn-macro run; the
       planted slip ``pd_header_shorted`` (the header strapped over in the layout) must fail
       pd_current_tt; the start-up bench's release run (row reference_starts).
   * - D6
     - Leakage alone (xm2 2.7 µA at ff_hot, the DAC's units) exceeds 1 µA of power-down current.
     - medium
     - Fixed: the header cuts xm2's drain path and the mirror line from vdd; clamps hold nb and
       iout (so iin and, through RB, vg) at vss. The power-down operating point was run at ff_hot,
       ss_cold and tt before the design was fixed: 4.79, 0.0055 and 0.135 µA, the ff_hot figure
       almost all the HBTs' leakage through the off cascodes. The budget is 1 µA at tt and 10 µA at
       every corner.
     - Rows pd_current (10 µA, every corner) and pd_current_tt (1 µA) in the drawn-macro run.
   * - D7
     - In power-down the HBTs carry near-zero current, where the kit's self-heating model can stall.
     - medium
     - Checked, no change: at ss_cold each HBT carries about 1.2 nA in power-down, and the operating
       point, the release and the assert all ran to their ends; no keep-alive current is needed.
     - Bench powerdown at ss_cold in the drawn-macro run (a failed run voids the row).
   * - D8
     - The terminations and the power-down transitions, as first planned, did not fit CI's 30
       minutes: twelve kicks in series a corner, and a 2 ps step over 1 µs.
     - medium
     - The terminations run as three benches a corner (input, output, both ports; four kicks
       each), so that corners and ports run side by side; iip3 runs at tt only and gates nothing.
       The power-down transitions run with a coarse step (at most 5 ns over 2 and 3 µs), and each
       is judged by the kick bench's 2 ps run from the operating point that its end state leads
       to: bench powerdown took 1.5 to 3 CPU-minutes a corner (``signoff sim``).
     - ``.ci/run``'s printed wall time in the sign-off run: 13 min 16 s on 8 cores (22 min 13 s in
       the CI run of commit 16d69c5, before D13's fix); with power-down and every block drawn,
       20 min 25 s and 134.1 CPU-minutes in the drawn-macro run.
   * - D9
     - Once the bias and the resonator are drawn, faults that patch their schematics no longer reach
       the simulated netlist.
     - medium
     - Fixed: ``bias_resistor_open`` (R's strap left out) and ``no_startup`` (xstart's source strap
       left out) are slips in ``layout/tsura_bias.py``, ``c3_wrong_line`` (one plate of C3a1 on
       line b1's pin) a slip in ``layout/tsura_res.py``, each rebuilt by ``make layout``; the kick
       bench finds the reference's device by its nets in the netlist it simulates.
     - The faults' runs in the drawn-macro run; ``tests/test_kick_bench.py`` on an extracted netlist.
   * - D10
     - μ ≥ 1 cannot hold at code + 2: the macro is reciprocal and its peak \|S21\| there exceeds
       0 dB.
     - low
     - μ is printed as a margin (bench ports, figure mu_min) and gates nothing; the gates are the
       kicks with terminations and the ports' reflection.
     - Bench ports in the sign-off run (mu_min printed at each corner).
   * - D11
     - More tail current through the resistive feed loses the slow cold corner: at ss_cold and code
       31 the tail node would fall to about 0.05 V with 1.55 times today's current, and the pair
       would latch.
     - high
     - Fixed: the collectors are fed by a centre-tapped feed coil at each port-side feed, through
       line a1 (b2) to the pair, with Rd of about 90 ohm in series with each half to damp the coil's
       mode near 5 GHz; the pairs' emitters go through Re of about 215 ohm to a common tail, whose
       capacitance then sits at the pair's virtual ground. The coil's low DC resistance keeps the
       loop gain at DC under one, so the joined emitters cannot latch. Options compared in
       ``doc/notes/collector-feed.md``. The fault ``dc_coupled_emitters`` (a short across Ce) left
       with Ce; the core's layout slip is now ``bridge_open``.
     - Sign-off run: input P1dB -14.90 dBm at tt (compression); the kick and kick31 decay at the five
       corners and at the crossings ss, 0 C, 1.32 V and ff, 85 C, 1.08 V (-22.3 dB, kick31 by
       ``signoff sim`` on the extracted core, ``doc/notes/crossings.md``); the tail node's voltage
       in bench dac_op's compliance figures.
   * - D12
     - An NF of at most 7.9 dB conflicts with more P1dB on the resistive feed (8.3 dB at s = 1.55).
     - medium
     - Fixed with D11: without Rf's loss the pairs need less conductance (about -0.62 mS across a
       pair at the tt crossing, block run core_ac).
     - Sign-off run: the model bench's nf_db at tt, 6.68 dB, against the model's 6.68 dB.
   * - D13
     - Judging the kick against a no-kick twin would double the cost of 40 samples, and the
       termination cases on samples would add 160 to 270 CPU-minutes.
     - medium
     - Two short runs in place of one long one: a fine run (2 ps step, 1.6 ns after the kick) for
       the ring, a coarse run (20 ps step, 40 ns) for rest, latch and growth, each its own ngspice
       run; the trim sweep sets the code pins by alter instead of alterparam and reset. The
       termination cases stay at the five corners (``doc/notes/kick-fine-coarse.md``).
     - ``.ci/run``'s printed wall and CPU time in the sign-off run: 13 min 16 s and 79.2 CPU-minutes
       on 8 cores; the kick bench at tt: 31 s for sweep, both runs and ramp, where the former bench
       took about 90 s a sample; the model and compression benches at half their CPU
       (``doc/notes/run-time.md``).
   * - D14
     - code0 and code1 swapped between the macro and the core passed every row: the trim lands one
       step low, the step stays under 2 dB and the kick lands at code + 1.
     - medium
     - Design row dac_monotonic: the trim bench prints rise_db, the least rise of \|S21\| at f0
       from one code to the next over codes 0 to the crossing + 1; its limit, 0.08 dB, is half the
       least rise of the design at the five corners (0.175 dB at ss_hot).
     - Fault ``code_bits_swapped`` (a patch to ``cells/tsura.sp``) fails dac_monotonic: rise_db
       −0.300 dB (ff_cold) to −0.152 dB (ss_hot) at the five corners in the sign-off run.
   * - V1
     - A second draw of 40 mismatch samples at ss_cold: two samples failed kick_decays_mismatch
       (+57 and +65 dB) on the rest check alone (0.7 and 1.9 µV of drift before the kick, 0.1 µV
       allowed), while their rings decayed with loaded Q 8.4 to 8.9; row 6 stood at exactly 38 of 40.
     - high
     - Rest before the kick is judged against the kick's response (at most 1 %, in the fine run);
       the ring's decay is judged on the ring (``benches/kick.py``).
     - ``tests/test_kick_bench.py::test_a_decaying_ring_with_a_drift_under_it_passes``; the
       second draw (seed 1, 40 samples, ss_cold, on the cells of f505b06): 40 of 40 pass, decay_db
       −42.1 to −39.7 dB, codes 17 to 19, worst ring Q 9.19, three samples moving 0.72 to 1.86 µV
       before the kick (``doc/notes/kick-fine-coarse.md``).
   * - V2
     - The terminations bench at tt read −11.15 to −11.17 dB for every case: its windows, 8 to
       20 ns after the kick, showed the N island's settling and the operating point's error, not
       the ring.
     - medium
     - decay_db is the ring's late over early amplitude in the fine run, and each case prints its
       ring's loaded Q, time constant, dB per ns and frequency.
     - The three terminations benches at the five corners in the sign-off run: each port alone
       −15.1 dB (150 fF, ff_cold) to −33.8 dB; the datasheet's table of the least margin per
       case.
   * - V3
     - Since the bridges the trim absorbs negative_conductance and c3_wrong_line: one circuit fault
       was caught, and none moved a figure of the model.
     - medium
     - Two slips at the macro level, which stays a netlist: ``coil_lines_swapped`` (one coil's N
       line end for end) and ``code_bits_swapped``; a design row model_f0 on the model's f0
       against the transistors' (limit 0.5 %), which c3_wrong_line moves by 5.3 %.
     - The faults' runs in the sign-off run: c3_wrong_line_f0 fails model_f0 (5.44 %);
       negative_conductance and c3_wrong_line stay listed misses. coil_lines_swapped failed
       model_agreement (7.11 dB at tt, CI run on a clean clone of commit 71c8e04); since the feed
       coil of D11 no code reaches −1 dB at tt with the slip, so the model bench exits 1, and rows
       1 and 2 and the model row all missed it, until the trim bench reported a part without a
       crossing (P4): rows trim_found, 1 and 2 now catch it; the model row stays a listed miss.
   * - V4
     - code0 and code1 swapped between the macro and the core passes every row (D14).
     - medium
     - As D14.
     - As D14.
   * - S1
     - The kick figure could pass a mode still growing, with the kick's own response in the early
       window.
     - high
     - Growth is judged in the coarse run: vd's swing about its line over 30 to 40 ns after the
       kick against 10 to 20 ns, each resonator (the early windows of 8 to 10 and 18 to 20 ns that
       first fixed it are gone, V2).
     - ``tests/test_kick_bench.py::test_a_mode_still_growing_under_the_ring_fails``.
   * - S2
     - The codes, kick and ramp of one sample could come from different random chips.
     - high
     - signoff keeps a run's mismatch across alterparam and reset; tsura_bias is the first instance
       of the macro and of the startup deck; the kick bench prints one draw of the reference and one
       of pair A in each run and fails when they differ.
     - ``tests/test_kick_bench.py::test_draws_that_differ_between_runs_fail_the_run``; the kick
       runs of the sign-off run (the pair's probe names the extracted device).
   * - F1
     - Files sent the reader to documents outside the project and to the findings' numbers.
     - low
     - Reasons given in the project's own terms; this table keeps the finding names.
     - Read through all sources and notes.
   * - F2
     - The review table was ``docs/review.md``, not the reST table in ``doc/``.
     - low
     - ``docs/`` moved to ``doc/``; this table.
     - This file.
   * - F3
     - Source files opened with summaries of ports and steps, and comments carried derivations.
     - low
     - One ruled banner a file; bare-label comments; derivations in ``doc/notes/`` and
       ``doc/benches.md``.
     - Read through all sources.
   * - F4
     - tsura_bias simulated its junctions at zero area; the schematics carried no wire loads.
     - medium
     - as/ad/ps/pd on every MOS; estimated wire loads on tsura_res and on the iref line; the drawn
       core carries its extracted capacitance instead.
     - bias_op at tt: Iref 10.03 µA (was 10.08 µA); every bench since.
   * - F5
     - ``trim()`` raised TypeError on a gain that is not a number.
     - medium
     - TrimError with a message for a garbled gain, code or measurement.
     - ``tests/test_trim.py``, four tests.
   * - F6
     - The kick's windows see the N island's RC settling, so decay_db is a gate and no margin.
     - medium
     - The kick and kick31 print the 15 GHz ring's loaded Q, time constant and frequency from its
       envelope; since V2 decay_db itself is the ring's late over early amplitude, a margin.
     - ``tests/test_kick_bench.py`` on synthetic rings of known Q; kick at tt: Q 9.9 at 16.2 GHz
       (code 17).
   * - F7
     - The pending list held a trim register and its flow, which the specification does not ask
       for.
     - low
     - Rows removed.
     - ``signoff/pending``.
   * - X1
     - At the cold slow corners the DAC's units run at about 0.08 to 0.10 V of drain voltage, under
       their saturation voltage, since Iref·RB falls with the bias's own rppd.
     - medium
     - None yet: the rows hold, because the trim picks its code from the gain, and raising RB only
       moves the shortfall to the cascodes; dac_op's ideal 10 µA overstates the margin.
     - ``doc/notes/crossings.md``.
   * - X2
     - At crossing x_ff_hot_lv (ff, 85 C, 1.08 V) code 31 oscillates at 16.3 GHz; at the fast
       sign-off corners its ring's loaded Q reaches 55.
     - medium
     - Mended by the feed coil and common tail of D11. Before it, none in the circuit: the trimmed
       code there was 11 and its code + 2 decayed with 100-ohm ports
       and with each port alone open, shorted, 150 fF or 1 nH; narrowing the DAC's range moves the
       trim range and the layout. The datasheet states that codes more than two steps above the
       trimmed code are not guaranteed stable.
     - kick31 and the three terminations benches at x_ff_hot_lv after the fix of T1, commit c5d0c75:
       code 31 still oscillated (+162.9 dB, ring Q 54 at 15.9 GHz). With the feed coil and the
       common tail (D11) kick31 decays there, -22.3 dB with ring Q 17.7 (``signoff sim`` on the
       extracted core); ``doc/notes/crossings.md``.
   * - C1
     - One mismatch sample at ss_cold (seed 7, then seed 12) failed row kick_decays_mismatch
       (+72.8 dB): with ngspice's vntol of 1 µV its transient left the operating point ringing
       6 µV, over the 0.1 µV rest check, and settled slowly through the early and late windows.
     - high
     - The kick's and the terminations' transients run with vntol 1e-10 V; windows and limits
       unchanged. A later kick and reltol 1e-6 were tried and dropped
       (``doc/notes/kick-at-rest.md``).
     - Row kick_decays_mismatch in the sign-off run; samples 7 and 12 by hand: -9.7 and -9.8 dB, at
       rest within 1e-5 µV.
   * - C2
     - With the bridges, fault ``c3_wrong_line`` is absorbed by the trim: the model's \|S21\| at
       f0 differs by 0.12 dB at the transistors' code (f0 5.3 % off), under the 0.5 dB row.
     - medium
     - The fault stays in as a listed miss (``signoff/pending``); the model row judges \|S21\|
       only, as the specification states it. The design row model_f0 (V3) judges the model's f0.
     - The faults' runs in the sign-off run: c3_wrong_line misses model_agreement (0.22 dB),
       c3_wrong_line_f0 fails model_f0 (5.44 %).
   * - C3
     - With the resonator's devices drawn, row model_f0 failed (0.53 % at tt): the model knew the
       drawn block's devices but not its wiring and the MIMs' bottom plates, up to 5.9 fF at a1 and
       b2 (``signoff run`` of commit 771b986).
     - medium
     - The model bench measures each pin of the resonator block's extracted netlist with its devices
       left out, so that only its parasitic capacitors remain, and adds that capacitance at each node
       of the model; a slip that moves a device still parts the model from the transistors.
     - Row model_f0 in the drawn-macro run; fault c3_wrong_line_f0 (the slip in the drawn block);
       ``tests/test_model.py``.
   * - C4
     - One mismatch sample at ss_cold (seed 20) found no operating point from code 23 of its trim
       sweep on, once the reference was drawn: Newton from the last code's solution ran into NaN,
       and gmin and source stepping then started from NaN (``signoff run`` of commit 771b986).
     - high
     - Every deck of the command benches goes straight to gmin stepping (``.option noopiter``),
       as the model bench did (``doc/notes/drawn-bias.md``).
     - Rows kick_decays_mismatch and trim_yield in the drawn-macro run, all 40 samples.
   * - C5
     - Every planted fault that rebuilds the layout failed to build when signoff built the copies
       side by side: the kit's PCell library writes its preprocessed module to one fixed name in the
       temporary folder (``signoff run`` of commit 771b986).
     - medium
     - ``make layout`` gives each build a temporary folder of its own.
     - The layout faults' runs in the drawn-macro run (bias_resistor_open, bridge_open,
       pd_header_shorted, no_startup, c3_wrong_line).
   * - M1
     - Below the passband the ports show negative resistance: \|Sdd11\| and \|Sdd22\| exceed 1 from
       1.2 to 12 GHz (1.065 at 9.4 GHz), so a reflective source or load there can oscillate.
     - high
     - Closed by the fix of T1: the bridges between the resonators' open ends bring the largest
       reflection to 0.998 to 0.999 (at 0.1 GHz) at the trimmed code and code + 2.
     - Row port_reflection (bench ports) at the five corners in the sign-off run.
   * - M2
     - ngspice runs no ``.noise`` after a save list, and its own operating point fails where gmin
       stepping is needed: the core's and the macro's noise would be missing.
     - medium
     - No save list in the model bench's noise decks, and an ``op`` before each ``noise``; any
       "Error" line voids the run.
     - Bench model: output noise at f0 1.40 nV/√Hz, model within 0.04 dB with the pairs' noise
       correlated (tt).
   * - M3
     - ``ndarray == pytest.approx(ndarray)`` passes unequal arrays with this pytest and numpy: the
       test of the network's thermal noise passed with 2kT in place of 4kT.
     - medium
     - The model's tests compare arrays with ``numpy.testing.assert_allclose``.
     - ``tests/test_model.py``; 14 changes to the model made by hand in a working copy (a factor of
       2, a sign, a swapped port, a wrong worst pick), each failing at least one test
       (``doc/notes/model.md``).
   * - M4
     - Newton's method on det Y(s) cycles 0.9 MHz wide at the core table's grid points, so no mode
       was found.
     - low
     - A cubic through four grid points, and a stop at a step under 2 × 10⁻⁴ of \|s\|.
     - ``tests/test_model.py``: the modes agree with the eigenvalues of the network's state
       equations within 10⁻³.
   * - M5
     - A miswired resonator capacitor (C3 to the wrong line of its copy) is seen by the transistors
       and not by the model's equations.
     - medium
     - Planted as fault ``c3_wrong_line``; the model keeps its own wiring on purpose.
     - Fault ``c3_wrong_line`` failed spec:model_agreement before the bridges (1.20 dB at tt); since
       them it is caught as ``c3_wrong_line_f0`` by model_f0 (C2, V3).
   * - D15
     - The x wires and the feed's drawn capacitance take the rows under their goals: the 12.8 nH
       centre-tapped feed coil drawn carries about 50 fF an end (30 fF gave FBW 12.8 % at ff_cold,
       50 fF missed row 3), and ``cells/tsura.sp`` carried no wire load on x1 and x2.
     - high
     - The feed is two plain 1.8 nH spirals a resonator, 27.6 fF at each end by the kit's
       coefficients, with Rd at about 35 ohm; Cp 500 fF, Ck 55 fF, C3 14 fF and the coils re-chosen
       around it, for a matched band (``doc/notes/feed-drawn.md``). Every coil has an outline and
       every wire a length and capacitance in ``doc/floorplan.txt``, x included, and
       ``cells/tsura.sp`` carries each node's load. The x wires are longer than the 15 µm aimed at
       (the core's stubs sit on one edge of the quad, ``doc/notes/coil-outlines.md``): their 3.8 to
       4.1 fF is in the design.
     - Bench sensitivity at tt and ff_cold, rows sensitivity_f0 to sensitivity_step (feed C x0.5
       and x2, wires x2); bench trim at five corners; ``tests/test_floorplan.py``;
       ``tests/test_spiral.py``; the passives run.
   * - P1
     - The kit's inductor3 as a smaller feed (2.5 to 4.3 nH across its ends) keeps its
       turn-to-turn capacitance between the ends (7 to 26 fF), which the differential mode sees
       at both ends: the 4.26 nH coil resonates at 13.2 GHz.
     - high
     - Plain spirals a side, drawn as outlines; the options with their figures in
       ``doc/notes/feed-drawn.md``.
     - Model comparison in ``doc/notes/feed-drawn.md``; bench sensitivity.
   * - P2
     - A first floorplan put the resonator block's coil pads away from the coils: wires of 64 to
       191 µm, and p and n of one node unequal by up to 2x (a1p 5.5 fF, a1n 12.4 fF), which would
       unbalance the copies.
     - medium
     - The block faces the coils; each p/n pair of wires is matched in length and capacitance.
     - ``tests/test_floorplan.py`` (pairs within 0.3 fF); ``doc/floorplan.txt``.
   * - P3
     - Each head of the drawn Rd reached its pad through one via stack: about 75 ohm of vias in
       series with the 89 ohm Rd, which a capacitance-only extraction and the model's kit runs do
       not see.
     - medium
     - Full-width Metal1 to Metal5 bars with two rows of vias at each head (about 3 ohm by the
       kit's via coefficients); the coil pads' single TopVia1 and TopVia2 (about 3.3 ohm) stay.
     - ``doc/notes/res-parametric.md``; ``signoff/tsura_res.toml`` (DRC, LVS) in the passives run:
       SIGNOFF PASS.
   * - P4
     - The trim bench exited 1 when no code reaches −1 dB or code 0 already does: signoff counts a
       crash, not a caught fault, so ``coil_lines_swapped`` stood as a listed miss against rows 1
       and 2.
     - medium
     - The bench prints ``found`` (1 or 0) and exits 0 in those two cases; design rows trim_found
       and trim_found_mismatch; a missing measurement still voids the run, in the kick bench too.
     - ``tests/test_trim.py``, ``tests/test_kick_bench.py``; faults coil_lines_swapped_found and
       negative_conductance_found in the passives run (``doc/notes/trim-found.md``).
   * - P5
     - The tests of the model's mode search and boundary read the network from the cells: the
       re-chosen network broke three tests whose claims were about the old network's modes.
     - low
     - Those tests use a network of their own, the design of commit 6a9c2cb
       (``tests/conftest.py``, ``frozen_network``); the cells' network is judged by the benches.
     - ``tests/test_ports_model.py``, ``tests/test_boundary.py``.
   * - P6
     - An oscillating kick case spent about 100 s in its coarse run: bench terminations_both took
       276 s a corner, and the sign-off over 150 CPU-minutes.
     - low
     - A kick whose ring already grows in the fine run has failed; its coarse run is not run
       (61 s a corner at tt). Its figure is then the fine run's growth, not the coarse run's.
     - ``tests/test_kick_bench.py``; bench terminations_both in the passives run.
   * - P7
     - With the feed spirals, a bridge Rb left open in the drawn core no longer makes a port
       reflect more than it receives (largest \|Sdd11\| 0.99933 to 0.99960 at the five corners):
       fault ``bridge_open`` is not caught by port_reflection.
     - medium
     - None yet: a listed miss in ``signoff/pending``; the slip fails LVS. Whether the bridges are
       still needed with this feed is not yet run.
     - Fault ``bridge_open`` in the passives run.
   * - P8
     - The Touchstone view held the design before the feed spirals (f0 15.00 GHz, FBW 19.2 %,
       \|Sdd11\| −7.0 dB at f0).
     - low
     - Generated again by ``make touchstone``: code 9, f0 14.953 GHz, \|Sdd11\| −10.6 dB at f0.
     - Bench touchstone at tt; CI does not compare the view.
