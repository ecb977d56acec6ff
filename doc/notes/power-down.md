# Power-down: the circuit, its operating point first, and the wake-up

Pin `pd` (static CMOS, vdd domain, high = off) follows code0 on the macro and `tsura_bias`
(`iout pd vdd vss`). Benches that do not test power-down tie pd low through a source
(`benches/tsura_bench.py`, `PD_LOW`; `benches/power.sp`, `bias_op.sp`, `startup.sp`,
`model_bench.py`).

## The circuit

Three devices in `cells/tsura_bias.sp`, all gated by pd itself, so that no inverter is needed:

- **xph, a PMOS header** (40u/0.5u, ng = 8) between vdd and the loop's rail vb, which feeds the
  sources of xm3, xm4 and xm5. In power-down it cuts every branch of the loop from vdd at once:
  the mirror line, xm2's drain path (2.7 µA of leakage at ff_hot at zero gate voltage, finding D6)
  and the start-up's injection path, pb through xm4's diode into nb (92 µA at tt with nb held at
  0 V, finding D5). The pull-up stack stays on vdd, so x stays high while the loop is off, and
  xstart injects as soon as the header closes.
- **xpn** (1u/0.5u) holds nb at vss: the loop is held off.
- **xpo** (1u/0.5u) holds iout, and so the DAC's iin, at vss; with no current in RB, vg follows
  to vss. The cascodes (gates on iin) and the units (gates on vg) then carry leakage only, and so do
  both pairs. The core is unchanged.

The alternative, switches on nb, pb, xm2's drain, the mirror line and a series switch in xstart's
path, needs five devices and an inverted pd; the header does the same with one.

The header's drop costs the reference little: at tt it carries 30.0 µA with vb at 1.1945 V
(5.5 mV under vdd), and Iref is 10.011 µA (`bias_op` at tt, schematic of `tsura_bias`, with a
scratch print of v(xb.vb)); R's comment, written before power-down, gives 10.03 µA. A first header of 8u/0.5u dropped about
15 mV and lowered Iref by 1.6 % at tt and ss_cold (9.92 and 7.48 µA); it was widened to 40u.

## The power-down operating point, run first (finding D7)

Before the design was fixed, a scratch deck held pd high at code 31 on the macro (extracted core,
`tsura_bias` and `tsura_res` as schematics) and ran `.op` at ff_hot, ss_cold and tt
(`signoff sim` of a scratch configuration, `build/pdx/r1`):

| corner | supply (µA) | x (V) | tails (V) | each HBT's Ic |
|---|---|---|---|---|
| tt | 0.135 | 1.161 | 0.625 | 33 nA |
| ss_cold | 0.0055 | 1.076 | 0.530 | 1.2 nA |
| ff_hot | 4.79 | 0.256 | 0.740 | 1.18 µA |

The kit's self-heating model did not stall at ss_cold, where each HBT carries 1.2 nA: the operating
point converged (with dynamic gmin stepping, an aid that ended in a converged point) and the release
transient ran to its end at every corner. No keep-alive current was added.

At ff_hot the supply current is almost all the four HBTs' leakage through the DAC's cascodes, whose
gates sit at 0 V: 1.18 µA a device. It stays under the 10 µA budget of every corner.

At ff_hot x sits at 0.256 V in power-down, not high: xs5's leakage at zero gate voltage outweighs
the pull-up stack (46 nA at ff_hot). There the loop starts from xm2's own leakage, as it does from a
supply ramp without xstart (`doc/notes/bias-first-cut.md`, failure 3), and the release still
wakes it (below).

## Bench powerdown

`benches/powerdown.py`, at the trimmed code and at code 31, with pd driven by the kit's
`sg13g2_inv_1`: the operating points with pd high and low; a coarse release run (2 µs, 5 ns largest
step) from the power-down state, whose wake-up runs from pd through vdd/2 to the last time that Iref
(the voltage across R) or one of the four collector feeds (each HBT's current, read in its half of
a feed coil) lies outside 1 % of its running value; a coarse assert run (3 µs) from the running
state, whose supply current at its end must be back at the power-down level; and, from the node
voltages at the end of each coarse run taken as the `.nodeset` of an operating point, the kick
bench's two kick runs, judged as there.

## Wake-up at code 31 (a figure, not a row)

With the bias and the resonator still schematics (`signoff sim` of `benches/powerdown.py`,
`build/pdx/p1`, `p2`), the wake-up at the trimmed code took 0.28 µs (ff_cold, ff_hot) to 0.69 µs
(ss_hot), and at code 31 0.96 µs (ff_cold) to 1.37 µs (ss_cold). The budget's rows judge the
trimmed code, where a part runs; code 31 is printed as `wake31_us`.

Cause: the reference settles within about 0.1 µs; the tails follow the DAC's vg, which charges
through RB (22 kΩ) onto the gates of every unit that the code switches on, and at code 31 that is
all 148 units. The last part of the rise settles with a time constant of about 195 ns at tt (from
the collector feed's rise, 0.6 to 1.0 µs after the edge), close to RB times about 9 pF of gate.
Faster wake-up at code 31 would need a boost current into iin for a fixed time after the release,
or a smaller RB (a lower units' VDS, which the DAC's headroom sets); neither is built.

## The start-up bench and the fault no_startup

`benches/startup.sp` adds a third run: the supply at vdd from the start, pd high until 20 ns, Iref
judged 10 µs after the release. With xstart removed from a scratch copy of the schematic, the
release wakes the reference at every corner as the ramps do (iref_ratio 1; Iref 7.56 µA at
ss_cold to 14.14 µA at ff_hot after the release), so the fault stays a listed miss.

## The planted slip pd_header_shorted

A Metal1 strap left across the header joins vb to vdd. With the header bypassed in a scratch copy of
the schematic, the power-down current at tt was 76.7 µA (D5's path: xm4's diode, xstart, nb's
clamp) and 15.0 µA at ff_hot: both over their limits (bench powerdown, `build/pdx/ns`).

## Failures on the way, with cause and fix

1. **The release run printed its pd edge twice.** `meas tran tedge ...` echoes `tedge = ...` itself,
   so the bench's own `print tedge` made two values and the bench stopped ("printed 2 values of
   tedge"). Fix: the edge is printed under another name, `pd_edge_s`.
2. **The start-up bench's release run stopped ngspice.** `alterparam vstart={vdd}` is not allowed
   ("Undefined parameter [vdd]"). Fix: vstart is a fraction of vdd (0 or 1) in the source's pwl.
3. **Planted fault code_bits_swapped no longer applied.** The pd pin changed the context line of
   `Xbias` in `cells/tsura.sp` ("1 out of 1 hunk FAILED"). Fix: the patch was written again against
   the new macro level; the slip is the same.
