# The model and its bench

The model (`model/`) predicts the macro's |S21|, output noise and natural modes from the resonator
network's equations and the core's small-signal admittance. Its bench (`benches/model_bench.py`,
bench `model`) compares it with the transistors at the same corner. This note records how it is
built and what failed on the way, each with its cause and fix.

## How it is built

The resonator network is written out in `model/network.py` as two copies of the 2nd-order filter,
with C3 and Ck floating between the copies. Only the element values come from the cell: the
parameters of `cells/tsura_res.sp` (coils, C1, C2, C2x, k, wire loads, and the sizes of the kit
devices). The kit devices themselves (the nine cmim capacitors and the two rppd resistors of Rn)
are read in a block run at the bench's corner, one AC run at 15 GHz with each device driven by an AC
current. The network is then reduced to the core's four ports with the port source and loads folded
in, so that each code and sample needs one 4 × 4 solve a frequency.

The core enters as its 4 × 4 admittance matrix at x1p, x1n, x2p and x2n, measured with the bias that
feeds it (tsura_bias and the extracted tsura_core, no resonator). Each port is driven in turn by a
1 A AC current, which gives the impedance matrix without touching the operating point, and Y = Z⁻¹.
The block runs are at 0 C and 85 C, the ends of the specification's range, at codes 0, 4, 8, 12, 16,
20, 24, 28 and 31, on the trim sweep's grid (5 to 35 GHz, 301 points). The table is interpolated
linearly in temperature and with a Catmull-Rom cubic in code. The same runs give each pair's
open-circuit differential output noise, which, divided by the pair's differential impedance, is its
Norton noise current.

Natural modes are the zeros of det Y(s) of the whole network with the core in, found by Newton's
method from seven start frequencies between 8 and 28 GHz. Off the jω axis the core is taken to first
order, Y(σ + jω) = Y(jω) + σ dY/ds, with dY/ds = −j dY/dω from a cubic through the table. A mode
with σ < 0 decays; its loaded Q is |s|/(−2σ). The model's stand-in for the kick is the least damped
mode at the trimmed code plus two.

The yield uses 40 mismatch block runs of the core and the kit devices at the bench's corner (seeds 1
to 40, the kit's mismatch sections swapped into the corner's header), on a coarser grid (codes 0, 8,
16, 24 and 31, 8 to 25 GHz). Each run's deviation from the runs' mean is interpolated onto the
nominal table's grid. A model sample is the nominal table plus Dᵀz/√(N − 1), z drawn from N(0, I)
with numpy's generator on seed 1, which keeps every correlation that the runs show across codes,
frequencies, ports and devices. The coils have no mismatch in the model, as in the cell.

## What failed, and the fixes

- **ngspice ran no .noise after a save list.** With `save` naming the four port nodes, `noise`
  printed "no data saved for Noise analysis" and stopped. The core and macro decks keep no save
  list.
- **The .noise run's own operating point did not converge.** This circuit needs dynamic gmin
  stepping at every operating point, and the noise analysis does not step. An explicit `op` before
  each `noise` fixes it.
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
- **Newton's method cycled between two points 0.9 MHz apart.** With the core's table linear between
  grid points, the slope jumps at each point. A cubic through four points removes the jump in the
  slope, but the first-order extension off the axis still meets the jump in the second derivative.
  Newton's method therefore stops when its step is under 2 × 10⁻⁴ of |s|. The mode test compares the
  found modes with the eigenvalues of the network's state equations and agrees within 10⁻³.
- **`ndarray == pytest.approx(ndarray)` passed unequal arrays.** With this pytest and numpy 2, a
  test that compared the network's noise with 4kT Re(Zout) still passed when the resistors' noise
  was changed to 2kT by hand. The model's tests compare arrays with `numpy.testing.assert_allclose`,
  and each of 14 such hand-made changes to the model (a factor of 2, a sign, a swapped port, a wrong
  worst pick) now fails at least one test. The changes were made to a working copy and undone.
- **A bench named `model.py` in `benches/` hid the package `model`.** The bench is
  `benches/model_bench.py`.

## The planted fault

`tests/faults/c3_wrong_line.patch` wires line a1's mid-line C3 of copy p to line b1's mid tap of copy
n. The transistors then trim to code 14, and at that code the model's |S21| at f0 is 1.20 dB from the
transistors' (run: `signoff sim signoff/tsura.toml model --corner tt` on a working copy with the
patch applied, extracted core). The model keeps C3 where the design puts it, so spec:model_agreement
fails and the fault is caught.
