# The drawn resonator devices (`layout/tsura_res.py`)

`make layout` runs `layout/tsura_res.py`, a klayout.db script with the kit's PCells (SG13_dev cmim,
rppd and ptap1) in the style of `layout/tsura_core.py`. It writes `build/layout/tsura_res.gds`,
which is not committed, and renders `doc/tsura_res.png`. The block holds the kit devices of
`cells/tsura_res.sp`: four Cp, Ck, four C3, two Rn and four Rd. It is 113.2 x 21.3 um (2,409 um2 by
signoff's figure). Its axis x = 0 is the macro's axis. Resonator 1 (input side) lies at x < 0 and
resonator 2 is its mirror image, and Ck and both Rn are centred on the axis. The coils are not
drawn; each coil pin ends on a TopMetal2 pad where its coil attaches.

## Floorplan

The lines' coils attach from above, to one row of pads 2 x 2 um at y = 18.85 um, and the feed
coils from below, to pads at y = 1.0 um. The p and n copies of a pin lie side by side. The following
table gives each pad's centre (x in um); resonator 2's pads are the mirror images of resonator 1's.

| Pin (resonator 1) | x | Mirror (resonator 2) | Row | Device under it |
|---|---|---|---|---|
| a1p, a1n | -49.58, -32.53 | b2p, b2n | top | Cp's bottom plate, up on Metal5 |
| ma1p, ma1n | -22.6, -18.5 | mb2p, mb2n | top | C3a1 (C3b2): top plate under the p pad, bottom plate out to the n pad |
| mb1p, mb1n | -13.4, -9.3 | ma2p, ma2n | top | C3b1 (C3a2), likewise |
| np | 0 | itself | top | Ck's top plate |
| nn | -5.15 | +5.15 | top | Ck's bottom plate, one pad a side |
| f1p, f1n | -49.58, -32.53 | f2p, f2n | bottom | Rd's lower head |

- **Cp and Rd.** The two Cp of a resonator stand in two columns 3 um apart, copy p outside copy n,
  as translated copies. Each Rd (rppd 4 x 1.1 um) lies under its Cp. Its upper head rises on a via
  stack to Cp's bottom plate (a), and its lower head rises to the feed pad under it (f). The a pad
  sits over the Cp on a Metal5 tab from the bottom plate.
- **Ports.** inp and inn leave at the left edge, and outp and outn at the right edge, each on a
  TopMetal2 strap 2 um wide from a TopVia2 on its Cp's top plate (y = 6.0 um for copy p, 12.0 um for
  copy n). The strap of copy n crosses the Cp of copy p.
- **C3.** Each C3 sits under the pad of its p pin, with a TopVia2 from its top plate, and a Metal5
  tab carries its bottom plate to the n pad 4.1 um nearer the axis. The C3 at line f's mid tap is
  the outer one, and the C3 at line n's mid tap the inner one.
- **Ck and Rn.** Ck sits on the axis under the np pad. Its bottom plate reaches one nn pad on each
  side, so that each resonator's n coil attaches on its own side. Rnp and Rnn are turned horizontal
  and centred on the axis, one over the other under Ck, with their vdd heads at x = -20.28 um and
  their N heads at +20.28 um. np drops from its pad on a TopMetal2 strap past Ck and reaches Rnp's
  head on a Metal5 wire 0.3 um wide at y = 12.68 um. nn leaves Ck's bottom plate on Metal4 and
  reaches Rnn's head between the rows. vdd runs from both vdd heads down to its pin at the bottom
  edge (Metal2), and vss is a ptap1 at the bottom edge on the axis.

The block is mirror-symmetric except for the wiring at Rn's heads (N to the right, vdd to the
left), because a straight Rn centred on the axis has its heads 20 um from it. The np wire is about
22 um long and the nn wire about 24 um, and the N nets carry their load alone.

## DRC and LVS

- **The cell's sizes are off the 5 nm grid.** The first draw used the cell's sizes, Cp 12.857 um
  and C3 3.598 um square. The kit's deck then reported offgrid MIM, Metal5, TopMetal1, Vmim and
  TopMetal2 (8 to 1664 items a layer), because no origin puts both edges of such a square on the
  grid. Fix: Cp is drawn 12.855 um (0.02 % under) and C3 3.6 um (0.06 % over), with every place on
  the grid. LVS matches these within its 1 % (the extracted netlist reads w = l = 12.855u and 3.6u).
  Both sizes in `cells/tsura_res.sp` stay as they are.
- **TM2.b between the pads.** The first pads were 3.4 um at a pitch of 5 um, 1.6 um apart against
  2.0 um. Fix: pads 2 um square at a pitch of 4.1 um.
- LVS matched on the first draw.

## Sign-off

The following table gives the row's figure (signoff run of `signoff/tsura_res.toml` with `-j 2` on
this draw, working tree of commit 03697a5; DRC zero errors, LVS match, verdict SIGNOFF PASS).

| Row | Figure, each of tt, ss_cold, ss_hot, ff_cold, ff_hot | Limit |
|---|---|---|
| res_mirror (largest difference between mirrored pins) | 0.0281 fF | at most 0.5 fF |

The same bench prints pn_ff, the largest difference between the p and n copies of one pin, as
1.328 fF at every corner (np against nn). The bench `res_pins` drives one pin at a time at 15 GHz
with every other pin at AC ground and reads C = Im(Y)/w. The following table gives each pin's
figure at tt, extracted against the schematic (the same bench on a copy of the configuration
without the layout key), and the difference that extraction adds.

| Pin | Extracted | Schematic | Added |
|---|---|---|---|
| inp, outp | 254.449 fF | 250.010 fF | 4.44 fF |
| inn, outn | 255.374, 255.371 fF | 250.010 fF | 5.36 fF |
| a1p, b2p | 256.222 fF | 250.420 fF | 5.80 fF |
| a1n, b2n | 256.185, 256.161 fF | 250.420 fF | 5.77, 5.74 fF |
| f1p, f1n, f2p, f2n | 2.155 fF | 0.413 fF | 1.74 fF |
| np | 55.941 fF | 51.932 fF | 4.01 fF |
| nn | 57.270 fF | 51.932 fF | 5.34 fF |
| ma1p, mb2p | 20.910 fF | 19.994 fF | 0.92 fF |
| ma1n, mb2n | 21.798, 21.787 fF | 19.994 fF | 1.80, 1.79 fF |
| mb1p, ma2p | 20.986, 20.987 fF | 19.994 fF | 0.99 fF |
| mb1n, ma2n | 21.792, 21.764 fF | 19.994 fF | 1.80, 1.77 fF |

The drawn sizes move Cp by -0.08 fF and C3 by +0.02 fF of these differences. The largest mirrored
difference is mb1n against ma2n, because the np wire couples 0.09 fF to ma2n.

Most of what a1 and b2 gain is Cp's own bottom plate. Of a1p's 5.90 fF of extracted capacitance,
3.88 fF go to vss, and Magic's Metal5 area and perimeter coefficients give about 3.0 fF for the
plate alone (14.06 um square). Another 1.21 fF couple a1p to inp at the plate's edges, which adds
to Cp rather than loading the node. a1p and a1n couple by 0.25 fF across the 3 um between the
columns. The n pins of C3 and Ck carry their bottom plates, so each floating capacitor loads its n
copy by 0.8 to 1.3 fF more than its p copy. The port straps of copy n cross the other copy's Cp,
which couples inp to inn by 1.57 fF and gives inn 0.9 fF more than inp. These capacitances are
inside the block; the macro's estimated wire loads stand for the wires from its pins to the coils.

## Failures on the way, with cause and fix

1. **The first Cp columns coupled a1p to a1n by 0.73 fF.** Their Metal5 plates faced each other
   over 1 um for 14 um. Fix: columns 3 um apart, 0.25 fF.
2. **The first N wiring loaded np by 5.1 fF and nn by 6.5 fF** (extracted, to every net), with
   pads 3.4 um square, np on a TopMetal2 strap to a second pad under Ck, both N nets on Metal2
   0.5 um wide, and the Rn rows 2.5 to 3 um lower. Fix, with the 2 um pads: Rn rows right under
   Ck, np on Metal5 and nn on Metal4, both 0.3 um wide (4.0 and 5.3 fF). A TopMetal1 strap from
   Ck's top plate in place of the TopMetal2 drop left np at 4.1 fF and raised nn by 0.4 fF, because
   it crossed Ck's bottom plate, so it was dropped.

## The planted slip

`tests/faults/c3_wrong_line.patch` straps C3a1's bottom plate on Metal5 to C3b1's bottom plate
(mb1n) in place of the ma1n pad. On a scratch copy of the project the patched script builds and
passes DRC, and `signoff run signoff/tsura_res.toml` fails LVS ("port ma1n lacks 1 cap_cmim bottom
plate; port mb1n also has 1 cap_cmim bottom plate") and the row res_mirror (19.21 to 23.11 fF over
the five corners; at tt ma1n reads 0.99 fF and mb1n 42.92 fF).
