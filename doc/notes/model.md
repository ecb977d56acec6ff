# The model and its bench

The model (`model/`) predicts the macro's |S21|, output noise and natural modes from the resonator
network's equations and the core's small-signal admittance. Its bench (`benches/model_bench.py`,
bench `model`) compares it with the transistors at the same corner. This note records how it is
built and what failed on the way, each with its cause and fix.

## How it is built

The resonator network is written out in `model/network.py` as two copies of the 2nd-order filter,
with C3 and Ck floating between the copies, and the two feed coils that carry the pairs' collector
current (next section). Only the element values come from the cells: the coils' L2, L3, their loss,
k, C1, C2 and C2x from subcircuit tsura_coil of `cells/tsura_coils.sp`, the feed coils' Lf, kf, RLf
and Cfe from its subcircuit tsura_feed, and the wire loads and the sizes of the kit devices from
`cells/tsura_res.sp`. A missing subcircuit or parameter fails with a ModelError that names the file,
the parameters and the subcircuit. The kit devices themselves (the nine cmim capacitors, and the
six rppd resistors of Rn and Rd) are read in a block run at the bench's corner, one AC run at 15 GHz
with each device driven by an AC current. The network is then reduced to the core's four ports with
the port source and loads folded in, so that each code and sample needs one 4 × 4 solve a
frequency.

The core enters as its 4 × 4 admittance matrix at x1p, x1n, x2p and x2n, measured with the bias that
feeds it (tsura_bias and tsura_core, no resonator). Each port is driven in turn by a
1 A AC current, which gives the impedance matrix without touching the operating point, and Y = Z⁻¹.
The core has no DC path of its own to its x nodes, since the macro feeds the collectors through the
feed coils, so the block runs' deck (not the product) feeds each x node from vdd through an ideal
1 H inductor, which is open at AC and noiseless. Its 1/(jωL) is taken off Y's diagonal, as the
S-parameter runs' DC blocks are. It is 1.6 nS at 0.1 GHz, the table's lowest frequency, where the
smallest eigenvalue of the core's Y is 95 µS (tt, 0 °C, code 0), so it is open enough even before it
is taken off. The noise matrix N below is the ports' short-circuit noise, which a noiseless shunt
does not change. With the ideal feed the x nodes sit at vdd, whereas in the macro the collector
current drops a few millivolts across the feed's DC path (RLf, Rd and line a1 or b2): at tt and
code 12, an operating point of the schematic macro puts x1p 7.4 mV under vdd, and the pairs' common
tail 7.4 mV under its level in the block run.
The block runs are at 0 C and 85 C, the ends of the specification's range, at codes 0, 4, 8, 12, 16,
20, 24, 28 and 31, from 0.1 to 40 GHz in 0.1 GHz steps (400 points, one AC run a port). This grid
holds the trim sweep's (5 to 35 GHz, 301 points), and the band figures, the noise and the yield use
the table cut down to those points, so that they stay on the trim's own grid. The table is
interpolated linearly in temperature and with a Catmull-Rom cubic in code. At a corner whose
temperature is one of the two ends (ss_cold, 0 C), the bench runs that end alone, because the other
would enter with a weight of zero; every figure is the same as with both. A run sets each code with
`alter` on the code pins' sources: `alterparam` needs a `reset`, which reads the whole netlist again
and cost about 0.7 s a code.

The core's noise enters as the 2 × 2 Hermitian cross-spectral matrix N = E[j jᴴ] of the two
differential Norton currents, jA across x1p/x1n and jB across x2p/x2n. The bridges between x1 and x2
make jA and jB correlated, so N has an off-diagonal term. The same block runs measure the
open-circuit noise of four voltages, each in one `.noise` run at each code, on every seventh point
of the grid (0.1 to 40 GHz in 0.7 GHz steps, 58 points); N is taken linearly in frequency between
them. Against a measurement on every point (tt, both temperatures, all nine codes), the interpolated
densities differ by at most 0.04 % from 5 to 35 GHz, where the model uses them, and the model's
output noise by at most 1.1 × 10⁻⁴ dB over that band (noise_err_db at tt 0.035612 dB before,
0.035608 dB after). Below 1 GHz they differ by up to 11 %; no figure reads them there.

| Output | Gives |
|---|---|
| vA = v(x1p, x1n) | Sv_AA |
| vB = v(x2p, x2n) | Sv_BB |
| vA + vB | Re Sv_AB = (S − Sv_AA − Sv_BB) / 2 |
| vA + j b vB | Im Sv_AB = (S − Sv_AA − b² Sv_BB) / (2b) |

Here Sv_AB = E[vA vB*], and b = ω Cq Rq. The two sums are formed in the bench's deck only, by
noiseless controlled sources: E sources add vA and vB, and for the fourth output vB drives
Cq = 1 pF into a zero-volt source whose current an H source of Rq = 10.6 Ω turns back into a voltage,
so that b = 1 at 15 GHz. The E sources draw no current, so they do not load the core. The densities
are written with 15 digits (`set numdgt=15`), because the cross-spectrum is a difference of
densities. With the pairs' differential impedance Zd = Eᵀ Z E, where E has the columns
(1, −1, 0, 0) and (0, 0, 1, −1), the differential voltages are vd = Zd j, and N = Zd⁻¹ Sv Zd⁻ᴴ. For
a core that is symmetric in p and n this is exact, because its common-mode noise currents make no
differential voltage and the network's differential output sees none of them. The filter's output
noise from the core is tᵀ N t*, with t the transfer of jA and jB to v(outp, outn).

The core table's text file holds one line a (temperature, code, frequency): the temperature, the
code, the frequency, the 16 entries of Y (real and imaginary parts, row by row), then N_AA, N_BB,
Re N_AB and Im N_AB in A²/Hz, 39 columns in all. Its first line is its header. A file of the earlier
format (37 columns, the pairs' densities alone, with the earlier header) fails to load with a
message that names the old format. The table checks that N is Hermitian, that its densities are not
negative and that |N_AB|² does not exceed N_AA N_BB. Between codes the cubic can overshoot, so the
interpolated N is taken back to the nearest positive semidefinite matrix.

At tt, code 16 and 15 GHz, the correlation coefficient of vA and vB is −0.28 + 0.01j at 0 °C and
−0.29 + 0.01j at 85 °C, so the imaginary part is 5 % of the real part. Without it the model's
noise at f0 (code 14) rises from 1.4040 to 1.4047 nV/√Hz (computed from the densities and the core
table that the bench's run leaves in its folder, with Im Sv_AB set to zero). The imaginary part is
small, but it is measured and kept. The bench logs the model's noise at f0 with and without N_AB
(1.404 and 1.503 nV/√Hz at tt). The two sums add two `.noise` runs to each code. The bench's run
time is recorded in `doc/notes/run-time.md`.

Natural modes are the zeros of det Y(s) of the whole network with the core in, found by Newton's
method from seven start frequencies between 8 and 28 GHz. Off the jω axis the core is taken to first
order, Y(σ + jω) = Y(jω) + σ dY/ds, with dY/ds = −j dY/dω from a cubic Hermite piece between the two
nearest table points. Its slopes come from three neighbouring points with the weights that are
exact for a quadratic on any spacing (on an even grid, Catmull-Rom's slopes), and from one-sided
three-point slopes at the table's ends, so the grid may be uneven. A mode with σ < 0 decays; its
loaded Q is |s|/(−2σ). The model's stand-in for the kick is the least damped mode at the trimmed
code plus two.

Each Newton step is −D/D′ with D(s) = s^p det Y(s). D′/D is taken from D(s ± h), h = 2π × 1 MHz,
relative to D(s), and p is the rank of the 1/s part of Y (the 16 segments of the lines and the four
halves of the feed coils, and two more for each port closed by an inductor). det Y has a pole of
that order at s = 0, and D has none.

## The feed coils

Each resonator's collector current comes from vdd through a centre-tapped feed coil (tsura_feed in
`cells/tsura_coils.sp`) and a damping resistor Rd (`cells/tsura_res.sp`) a side. In the network the
tap at vdd is an AC ground. Each half is Lf from the tap, then its loss RLf, to the end f1 or f2,
which carries Cfe and the wire load Cwf to ground, and the halves are coupled with kf. Rd joins f1p
to a1p, f1n to a1n, f2p to b2p and f2n to b2n, so that the DC current runs from vdd through the
feed coil, Rd and line a1 (or b2) to x1 (or x2). With kf = −0.6 the halves aid in the differential
mode, where each side sees Lf (1 − kf) = 6.4 nH, and oppose in the common mode, 1.6 nH. The four
Rd are kit devices, measured in the kit block run with the others (88.8 Ω each at tt, against
71.5 Ω from the sheet resistance alone), and they draw mismatch in the yield's runs.

The feed adds modes of its own below the passband. With the tt core table and both ports at
2 × 50 Ω they lie at 2.4 to 2.6 GHz with a loaded Q of 0.7 to 0.85 (codes 12, 14 and 31); with both
ports open they move to 5.0 to 5.3 GHz, with Q 1.1 to 4 at codes 12 and 14 and 10.7 at code 31. The
mode search starts at a loaded Q of 20 and of −3, and a mode with a loaded Q near 1 is not always
reached from those starts (a test with 10 nH at the input misses the feed's mode at 2.37 GHz,
Q 0.97, and finds it from starts at a Q of 1). In the cases above such a mode is far more damped
than the passband's, so it is not the least damped one, and the survey's start set is left as it
was.

## Terminations, wide-band modes and the ports' reflection

`model/ports.py` closes the network of `network.py`, built without its port resistors, with a
termination at each port. A termination is one element from each side of the port to ground, of one
of these kinds:

| Kind | Element on each side |
|---|---|
| open | 1 MΩ |
| short | 1 Ω |
| ports | 50 Ω, the benches' 2 × 50 Ω |
| r, l, c | a resistor, an inductor or a capacitor of the given value (a SPICE number is taken) |

An unknown kind, a value that is not a positive finite number, or a value given to open, short or
ports raises ModelError. The nodal matrix with the core in is Y(s) = G + sC + Γ/s + Yt(s) + Yc(s),
with G, C and Γ from the network once, Yt the terminations on the port nodes and Yc the core's table
taken off the axis as above.

The modes are looked for from 0.1 to 40 GHz, from start frequencies log-spaced from 0.12 to 4 GHz
(ten) and every 2 GHz from 5 to 39 GHz, each at a loaded Q of 20 and of −3 (in the right half
plane). The survey takes, at one code, both ports at 2 × 50 Ω, the twelve cases of the terminations
bench (each port in turn and both together, open, shorted, 150 fF and 1 nH, the other port at
2 × 50 Ω) and a grid at each port in turn: R from 1 Ω to 1 MΩ, L from 0.1 to 10 nH and C from 10 fF
to 10 pF, at 1, 2.2 and 4.7 a decade (83 cases). The least damped mode of each case is kept, and the
case whose mode has the largest σ/ω is the worst.

For the reflection, the network without terminations is reduced to its four port nodes (inp, inn,
outp, outn). At each frequency of the table, S = (I + Z0 Yp)⁻¹(I − Z0 Yp) at Z0 = 50 Ω, and the
mixed-mode S (d1, d2, c1, c2, at 100 Ω and 25 Ω) is M S Mᵀ with d = (p − n)/√2 and c = (p + n)/√2,
the order and references of scikit-rf's se2gmm that the Touchstone bench uses. From the
differential two-port come |Sdd11|, |Sdd22| and μ = (1 − |S11|²)/(|S22 − S11* D| + |S12 S21|),
D = S11 S22 − S12 S21 (the geometric stability factor of Edwards and Sinsky; Rollett's factor is K).
μ is printed as a margin only, because a two-port whose |S21| exceeds 1 has μ below 1.

The model bench runs the survey and the reflection at the transistors' trimmed code plus two
(capped at 31), then the macro's 4-port on transistors at that code from 0.1 to 40 GHz with the
Touchstone bench's deck, each port driven in turn, converted to mixed mode by that bench's
functions. It prints the worst case (model_worst_q, model_worst_sigma in 1/ns, model_worst_ghz, and
a log line naming the case), sdd11_max, sdd22_max and mu_min of the transistors, sdd11_model,
sdd22_model and mu_model of the model, and sdd11_err, the absolute difference of the two largest
|Sdd11|. The files model_terminations.txt and ports.txt in the run folder hold every case and every
frequency. At tt these parts add about 25 CPU-seconds to the bench (the survey about 20 s, the
4-port run 2 to 3 s), and the wider grid adds a few seconds to the core's block runs.

On the design before the bridges between x1 and x2 (Ce = 99.7 fF, trimmed code 15, tt), the model
gave |Sdd11| 1.0801 at 10.0 GHz at code 17, against 1.0786 at 10.0 GHz on transistors, and with the
input open a growing mode at 1.27 GHz (σ = +1.4/ns), where the transistors oscillate near 1.2 GHz.
With the input shorted or at 150 fF, the model's modes decay, as the transistors' do.

The yield uses 40 mismatch block runs of the core and the kit devices at the bench's corner (seeds 1
to 40, the kit's mismatch sections swapped into the corner's header), on a coarser grid (codes 0, 8,
16, 24 and 31, 8 to 25 GHz). These runs have no noise, and each reads Y from one S-parameter
analysis a code (ngspice's `sp`, the four ports at 50 Ω), which needs one operating point a code
where the four AC runs need four. A port is 50 Ω to ground in every analysis, so each is fed through
a 1 nF DC block, whose 1/(jωC) is taken off Z's diagonal. On seed 1 at ss_cold, codes 0 and 16,
Y agrees with the four AC runs within 4 × 10⁻¹⁰ of its largest entry. Each run's deviation from the runs' mean is interpolated onto the
nominal table's grid. A model sample is the nominal table plus Dᵀz/√(N − 1), z drawn from N(0, I)
with numpy's generator on seed 1, which keeps every correlation that the runs show across codes,
frequencies, ports and devices. The coils have no mismatch in the model, as in the cell.

## Figures with the feed coils

The bench was run with the feed coils in, on the core as a schematic (the configuration of
`signoff/tsura.toml` without the core's layout key, `build/schematic_core.toml`):
`signoff sim build/schematic_core.toml model --corner tt --samples 0`, and the same at ss_cold for
the yield. The bench now also prints the model's own noise figure, nf_model_db, from its output
noise and its |S21| at the transistors' f0. The following table gives the figures.

| Figure | tt | ss_cold |
|---|---|---|
| trimmed code, transistors and model | 12, 12 | 18, 17 |
| err_db (model_agreement) | 0.051 dB | 0.022 dB |
| f0_err_pct (model_f0) | 0.117 % | 0.088 % |
| noise at f0, transistors and model | 1.268, 1.272 nV/√Hz | 1.192, 1.193 nV/√Hz |
| nf_db and nf_model_db | 6.98, 6.99 dB | 6.78, 6.78 dB |
| rppd resistors' share of the output noise | 4.2 % (14 resistors) | 4.2 % |
| ring at the trimmed code + 2 (model) | 16.18 GHz, Q 10.29 | 15.88 GHz, Q 8.98 |
| worst termination case (model) | both ports at 1 nH, 13.99 GHz, Q −15.6 | both at 1 nH, 13.57 GHz, Q −16.3 |
| largest \|Sdd11\|, transistors and model | 0.99962, 0.99962 (0.1 GHz) | 0.99951, 0.99951 |
| least μ, transistors and model | 0.564, 0.552 (15.4 GHz) | 0.621, 0.616 |
| yield_pct, 1000 samples | not run | 100 % |

At tt the model puts its output noise at f0 at 1.272 nV/√Hz with the pairs' cross-spectrum and
1.396 nV/√Hz without it.

## What failed, and the fixes

- **ngspice ran no .noise after a save list.** With `save` naming the four port nodes, `noise`
  printed "no data saved for Noise analysis" and stopped. The core and macro decks keep no save
  list.
- **The .noise run's own operating point did not converge.** This circuit needs dynamic gmin
  stepping at every operating point, and the noise analysis does not step. An explicit `op` before
  the four `noise` runs of each code fixes it; one `op` a code gives the same densities to the last
  digit as one before each run. With `.option noopiter` (below), ngspice 45 logs gmin stepping in
  the noise runs too, and a deck of the 0 °C block run at tt without any `op` gave the same
  densities; the `op` is kept.
- **Noise spectra were read from the wrong plot.** ngspice numbers its plots with one counter over
  every analysis (ac1 to ac4, op4, noise4, noise5), so `setplot noise1` found no plot after the
  first code. `setplot previous` after each `noise` reaches its spectrum, which is made just before
  the totals.
- **A noise figure could be quoted with silent poly resistors.** The kit notes warn that the rppd
  model's noise must be seen in the run. The macro's `.noise` run now lists each device's
  integrated contribution (its last argument, 1; a larger value also thins the spectrum to the
  summary points), and the bench prints the rppd resistors' share, rppd_noise_pct, and fails when
  it is zero. At tt the twelve rppd resistors give 3.9 % of the output noise from 5 to 35 GHz.
  The first form of this check divided by ngspice's integrated total, onoise_total. In the CI run
  of commit 565ba28 that total read -nan in the run of fault c3_wrong_line (the contribution of
  one coil loss resistor, r3b2n, read -nan, while the spectrum stayed finite), so the bench exited
  with an error, the fault's row gave no value, and the fault counted as not caught. The share is
  now taken against the integral of the spectrum itself, and the fault's run gives err_db 1.20 dB
  again (`signoff sim` of bench model at tt on a working copy with the patch applied).
- **The kit devices' block run fell back to a transient operating point.** A cmim capacitor driven
  by a current source has no DC path. A 1 TΩ resistor to ground gives one (1 pS against 24 mS at
  15 GHz).
- **Each AC run cost a failed Newton run.** The direct Newton iteration from zero fails on this
  circuit before gmin stepping converges. `.option noopiter` goes straight to gmin stepping and cuts
  a mismatch block run from about 10 s to 7 s. The kit devices are now read in one AC run, not eleven.
- **The S-parameter run's Y was 2 % off on its diagonal.** With a 1 F DC block at each port, the
  diagonal of Y from `sp` differed from the four AC runs by up to 2.5 % (the capacitive part), while
  the rest agreed. The error falls with the block: 3 × 10⁻⁸ at 1 µF and 4 × 10⁻¹⁰ at 1 nF, which
  points to the matrix's conditioning, with the block's 5 × 10¹⁰ S at 8 GHz against a few mS at the
  core. The bench uses 1 nF (50 S at 8 GHz).
- **Newton's method cycled between two points 0.9 MHz apart.** With the core's table linear between
  grid points, the slope jumps at each point, and a cubic through four points removed that jump.
  The cycle stayed, and it was first put down to the jump in the second derivative, with a stop at
  a step under 2 × 10⁻⁴ of |s|. A C² spline and a two-dimensional Newton step (σ and ω apart) left
  the cycle as it was: its size was the difference step h = 2π × 1 MHz. d log det/ds was a central
  difference of log det, which is wrong once the iterate lies within about h of the zero, where
  log det is singular. The step now takes D′/D from D(s ± h) relative to D(s), which is smooth
  through the zero, and converges to 10⁻⁶ of |s| in a few steps. ring_q at tt moved from 9.6655 to
  9.6684 on the same table, the old value having stopped inside its cycle.
- **With the input open, the mode at 1.27 GHz was not found.** Newton's method from 1.2 GHz ran
  off to the passband. det Y has a pole of order 16 at s = 0 (one for each coil), whose −16/s
  dominates d log det/ds a gigahertz from the origin. The pole is now taken out, D(s) = s^p det Y(s),
  with p the rank of Γ, and the growing mode is found from starts at 1.5 to 3 GHz.
- **A growing mode far from the axis was missed.** With 10 nH at the input, at code 31 of the tt
  table, the survey called the case decaying (18.9 GHz, Q 27), while a search from 150 start
  frequencies at four loaded Q found a mode at 5.6 GHz growing with Q −2.75. Starts at a loaded Q of
  20 alone do not reach it. Each start is now also tried at a Q of −3, and the survey then agrees
  with the dense search on all 83 cases at codes 17 and 31 (the dense search takes 5 minutes a
  code, the survey 25 s).
- **A mode at the table's first frequency fell outside it.** 2π × 0.1 GHz divided by 2π came back
  as 0.09999999 GHz, below the table. Frequencies within 10⁻¹² of the table's ends are taken.
- **`ndarray == pytest.approx(ndarray)` passed unequal arrays.** With this pytest and numpy 2, a
  test that compared the network's noise with 4kT Re(Zout) still passed when the resistors' noise
  was changed to 2kT by hand. The model's tests compare arrays with `numpy.testing.assert_allclose`,
  and each of 14 such hand-made changes to the model (a factor of 2, a sign, a swapped port, a wrong
  worst pick) now fails at least one test. The changes were made to a working copy and undone.
- **The bridges between x1 and x2 made the model count part of the core's noise twice.** The core's
  noise entered as two uncorrelated Norton currents, each the open-circuit noise at its own pair
  divided by the pair's differential impedance. With the rppd bridges from x1p to x2p and from x1n to
  x2n, the noises at x1 and x2 are correlated (at 15 GHz, code 16, tt, the bridges give 20 % of the
  open-circuit noise power at x1, and pair B's transistors and feeds 27 %), and the model counted
  that part in both sources. The bench at tt gave noise_err_db = 1.49 dB (model 1.66 nV/√Hz,
  transistors 1.40 nV/√Hz), against 0.03 dB before the bridges. The core's noise is now the
  cross-spectral matrix N of the two Norton currents, measured as described above, and the bench at
  tt gives noise_err_db = 0.036 dB (model 1.404 nV/√Hz, transistors 1.398 nV/√Hz). The earlier
  treatment, computed from the same run's densities and table, gives 1.489 dB again. A test with a passive core of resistors
  across each pair and bridges between them gives 4kT Re Zout at the output, and the uncorrelated
  treatment misses it by 6.6 %.
- **A bench named `model.py` in `benches/` hid the package `model`.** The bench is
  `benches/model_bench.py`.
- **With the feed coils in, the test of the ring's Q against the core's conductance picked another
  mode.** The test's core has 1 mS from each x node to ground, which leaves a common-mode mode at
  21.7 GHz with a loaded Q of 7.6 (its voltages equal at x1p and x1n). With the feed's loss the
  passband's ring at −1.5 mS fell from Q 8.3 to 7.6, under that mode, so the least damped mode
  stayed the common-mode one for two of the three conductances. The test now takes the least damped
  mode from 13 to 17 GHz.
- **The growing mode of the 10 nH termination moved out of its test's band.** The test looked for
  every mode below 5.5 GHz; with the feed coils the growing mode lies at 6.1 GHz (Q −8.3, against
  5.0 GHz and Q −3.7 without them), and the feed's own modes below it have loaded Q near 1. The test
  now looks below 7 GHz and requires the growing mode and every mode whose loaded Q is above 1.5.

## The planted fault

`tests/faults/c3_wrong_line.patch` wires line a1's mid-line C3 of copy p to line b1's mid tap of copy
n. The transistors then trim to code 14, and at that code the model's |S21| at f0 is 1.20 dB from the
transistors' (run: `signoff sim signoff/tsura.toml model --corner tt` on a working copy with the
patch applied, extracted core). The model keeps C3 where the design puts it, so spec:model_agreement
fails and the fault is caught.

## The drawn resonator block's wiring

Once the resonator's devices were drawn, row model_f0 failed: 0.53 % at tt (`signoff run` of commit
771b986), against 0.10 % before. Cause: the transistors now see the extracted block, whose wiring
and MIM bottom plates add 0.9 to 5.9 fF at its pins (5.8 fF at a1 and b2, 4.0 and 5.3 fF at N+ and
N-), and the model knew only the devices' values. A first fix took each pin's capacitance of the
extracted block less the schematic's; with the slip c3_wrong_line that difference turned negative
(-19 fF at ma1n, one C3 plate moved) and the model refused it. Fix: `benches/model_bench.py`
(`res_wiring`) measures each pin of the extracted block with its devices left out, so that only its
parasitic capacitors remain, and the model adds that to ground at each node (`Values.with_wiring`).
model_f0 then reads 0.31 % and model_agreement 0.035 dB at tt, and the slip still moves the model's
f0 5.36 % off the transistors' (CI run on a clean clone of commit 621dc9f). Coupling between two pins
(for example N+ to N-) enters as capacitance to ground at each.
