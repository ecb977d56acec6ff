# The drawn reference (`layout/tsura_bias.py`)

`make layout` runs `layout/tsura_bias.py`, a klayout.db script with the kit's PCells (SG13_dev) in
the style of the core's script. It writes `build/layout/tsura_bias.gds`, which is not committed,
prints the centroid offsets of the matched groups and the cell's size, and renders
`doc/tsura_bias.png`. The cell is 52.8 x 83.8 um (4,423 um2 by signoff's figure). Its devices and
sizes are those of `cells/tsura_bias.sp`. Every pin (iout, pd, vdd, vss) ends on Metal3 at the top
edge, which faces the core's bottom edge, where the core's iin, vdd and vss enter.

## Floorplan

The cell is built in rows, from the bottom up, with buses at its sides:

- **R.** xr is one rppd strip (w = 1 um, l = 30 um, b = 0), turned horizontal under the pair
  array, with a dummy strip of the same size 2 um above and below it. R is not split into
  segments, so the extracted R has the schematic's two heads and no more. Its left head runs on
  Metal1 to the r bus, and the dummies' left heads to the vss bus. A Metal1 bar joins the three
  right heads to the pair array's lowest vss rail.
- **Pair array.** xm1 and xm2 are 72 unit fingers of 5u/1u (one nmos PCell each, ng = 1) in a
  4 x 18 array with a ring of dummies round it (6 x 20 places, pitch 2.2 x 7.6 um). Each row has a
  Metal1 vss rail under it with a ptap1 every 4.4 um. The gates of a row's 18 units share one
  Metal1 gate line (nb) over their poly heads. An xm1 unit's drain rises into that line and its
  source drops to the rail; an xm2 unit's source and drain go by Via1 to the row's Metal2 tracks r
  and pb. A dummy has its gate, drain and source on vss.
- **Start-up and power-down NMOS row.** xstart, xs5, xpn and xpo stand on one vss rail with ptaps
  above the array. Their gates get poly heads and contacts of their own. Sources on vss drop to
  the rail, and the other terminals rise on Metal3 stubs to five Metal2 tracks (nb, pb, x, pd,
  iout).
- **PMOS row, in one n-well.** The mirror is one 14-finger pmos PCell (5u/2u fingers): fingers 1
  to 12 carry xm3, xm4 and xm5, and fingers 0 and 13 are dummies whose gate, source and drain are
  on vb. A poly bar with a contact a finger joins the twelve active gates to pb. Beside it the
  header xph (one 8-finger pmos, 5u/0.5u fingers) has its sources on a Metal2 vdd track, its drains
  on the mirror's Metal2 vb track and its gates on a poly bar to pd.
- **Start-up pull-up stack.** xs1 to xs4 (0.15u/40u) are four 41 um rows at a pitch of 1.6 um
  above the mirror, joined in series by Metal1 jumpers at alternate ends (s1, s2, s3). xs1's
  source rises to the vdd rail, and xs4's drain (x) falls on a Metal3 stub to the x track of the
  NMOS row. A Metal2 line joins the four gate contacts to vss.
- **vdd rail.** A Metal1 rail along the top of the n-well carries nine ntap1 taps (1 um wide).
  The vdd pin's Metal3 line joins it to the header's vdd track.
- **Buses and pins.** Metal3 buses at the left edge gather nb, pb, r and vss, and at the right edge
  pd and iout. The pins end at the top edge at x = -4.8 um (vss), 39.2 (vdd), 46.2 (pd) and 47.4
  (iout), in the cell's frame, whose origin is the array's bottom-left unit.
- **Inner net labels.** The inner nets nb, pb, r, x (Metal3), vb (Metal2), s1, s2 and s3
  (Metal1) carry text labels in the top cell. signoff keeps only labelled names in a layout that
  does not match its schematic, and the benches' node sets and probes use these names.

## Matching

The script prints the following offsets. The pair's are in unit pitches (x, y) from the centre of
the 4 x 18 array. The mirror's are in finger pitches from the centre of fingers 1 to 12.

| Group | Units or fingers | Centroid offset |
|---|---|---|
| xm1 | 8 | (0, 0) |
| xm2 | 64 | (0, 0) |
| xm3 | 4 | 0 |
| xm4 | 4 | 0 |
| xm5 | 4 | 0 |

xm1's units sit in the two centre rows, at inner columns 5, 7, 10 and 12 of 0 to 17 in each, so
they are point-symmetric about the centre and mirror-symmetric about both axes, with xm2's units
round them. In the mirror, the six drain strips, left to right, belong to xm3, xm4, xm5, xm5, xm4
and xm3. A drain strip serves the two fingers beside it, so each device has two pairs of fingers
placed symmetrically about the row's centre, and all sources (vb) are shared between neighbours.

## Sign-off

The following table gives Iref from the signoff run of `signoff/tsura_bias.toml` with `-j 2` on
this draw (working tree of commit 03697a5, SIGNOFF PASS), with the schematic's beside it
(`signoff sim signoff/tsura_bias.toml bias_op --schematic`, five corners). The row's limits are
6.8 and 15.6 uA.

| Corner | Iref, extracted | Iref, schematic |
|---|---|---|
| tt | 10.011 uA | 10.011 uA |
| ss_cold | 7.557 uA | 7.557 uA |
| ss_hot | 9.966 uA | 9.966 uA |
| ff_cold | 10.894 uA | 10.894 uA |
| ff_hot | 14.1398 uA | 14.14 uA |

DRC found no violation, and LVS reported that 15 devices and 4 ports match. The 8 and 64 units
and the four fingers of each mirror device are merged as parallel devices, and the shorted
dummies (NMOS and PMOS) and the two dummy resistors are dropped. Extraction gives 277.4 fF of
wiring in all. The most is on vss (153.9 fF), nb (124.4 fF), pb (96.0 fF) and r (65.7 fF), which
the operating point does not see, so Iref equals the schematic's within 0.0003 uA.

## Planted slips

Three patches to the script plant a slip each. Each was applied to a copy of the project under
`build/`, rebuilt by `make layout`, and run by `signoff run signoff/tsura_bias.toml -j 2` in that
copy. DRC passes in all three, and LVS fails as follows.

| Patch | Slip | LVS in the copy |
|---|---|---|
| `bias_resistor_open` | R's strap to r left out | 13 nets against 12: xm2's source net r and R's left head on two nets |
| `no_startup` | xstart's source strap to nb left out | 13 nets against 12: xstart's source apart from nb |
| `pd_header_shorted` | Metal1 strap from the header's first source strip to its first drain strip | 11 nets against 12: vb is part of vdd |

With R open, bias_op in that copy gives Iref 0.053 to 0.177 uA at the five corners, so the row
reference_current fails there too. The other two slips move Iref by less than 0.04 uA, so the
row passes in their copies and LVS alone catches them in this configuration. A copy of bias_op
with pd at vdd and no node set, run by `signoff sim` on the extracted block, drew 4.5 nA from vdd
at tt, 0.54 nA at ss_cold and 57 nA at ff_hot without the header strap, and 76, 100 and 9.4 uA
with it.

## Failures on the way, with cause and fix

1. **Every bias_op run on the extracted block gave no value.** The deck's start-up current lines
   probed `@n.xb.xs1.nsg13_lv_pmos[ids]`, `xm1` and `xm3`, and the extracted netlist names its
   devices X0 to X152, so ngspice stopped on "no such device" at every corner. Fix: bias_op reads
   nets and the load only (commit 03697a5); the layout did not change.
2. **The slips' copies did not simulate.** In a copy with a slip the extracted nets were named by
   position, and bias_op's node set on `xb.pb` stopped ngspice with ".nodeset syntax error" at
   every corner. Cause: signoff keeps only the names labelled in the top cell when the layout does
   not match. Fix: text labels on the inner nets (above); the copies then simulate.
3. **DRC and LVS** passed at the first run of the draw. What they rely on comes from the core's
   draw and the kit notes: a poly head, a contact and Metal1 of the script's own on each gate that
   is wired, a ptap1 every 4.4 um on each NMOS rail, ntap1 taps 1 um wide, and dummies whose
   every terminal is on one net, which LVS drops.

## Failures at the macro's sign-off, with cause and fix

4. **One mismatch sample's trim sweep failed.** In `signoff run signoff/tsura.toml` with every
   block drawn (commit 771b986), the kick bench's sweep at ss_cold sample 20 found no operating
   point from code 23 on: after the alter of the code pins, Newton from code 22's solution ran
   into NaN, and gmin and source stepping then started from NaN and failed at every later code.
   The extracted reference draws mismatch on each of its 72 unit fingers, so the samples are not
   the schematic's. Cause: a plain Newton start, which this circuit does not always survive (the
   model bench went straight to gmin stepping for the same reason). Fix: every deck of the command
   benches sets `.option noopiter` (`benches/tsura_bench.py`); in a copy of that sweep reduced to
   codes 22 and 23 both operating points then converged, as they did with a `.nodeset` of the
   reference's nodes instead. A trim sweep at tt costs about 40 % more (29 s against 21 s,
   `signoff sim ... trim --corner tt`) and gives the same figures.
5. **Every fault that rebuilds the layout failed to build.** Signoff builds the fault copies side
   by side, and the kit's PCell library writes its preprocessed modules to a fixed name in the
   temporary folder (`/tmp/via_stack_code_pre.py`) and removes it: one build removed the file that
   another was reading ("FileNotFoundError"). Fix: `make layout` gives each build a temporary
   folder of its own (TMPDIR).
