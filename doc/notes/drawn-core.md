# The drawn core (`layout/tsura_core.py`)

`make layout` runs `layout/tsura_core.py`, a klayout.db script with the kit's PCells (SG13_dev) and
the kit's npn13G2 cell from `sg13g2_pr.gds`. It writes `build/layout/tsura_core.gds`, which is not
committed, prints each DAC group's centroid offset, and renders `doc/tsura_core.png`. The core is
103.0 x 254.4 um (26,209 um2 by signoff's figure). Its axis of symmetry is x = 0. The DAC lies
below y = 0 and the pair quad above it, and the two common tails and vss cross y = 0 on Metal3 at
fixed places (ta at x = -6 um, tb at +6, vss at 0).

## Floorplan

- **Pair quad.** The four npn13G2 (Nx = 1, one device a place) form one 2 x 2 cross-quad: QA1 and
  QB1 over QB2 and QA2. Both pairs therefore share a centroid. Each collector and base rises on its
  own Metal4 riser to five Metal5 tracks between the rows, in the order x1p, x1n, vss, x2n, x2p,
  with the partners 1.8 um apart. The x1 tracks leave to the left edge and the x2 tracks to the
  right edge, where the coils attach. Each x1 track crosses both x2 risers and each x2 track both x1
  risers, so the differential coupling between the resonators cancels, and the vss track shields
  x1 from x2 where they run side by side.
- **Re.** The four Re (rppd 2 x 1.4 um) lie in one row under the quad, in one orientation with
  their tail heads down. Pair A's Re1 and Re2 sit side by side at x = -7.5 and -4.5 um, 3 um apart
  and centred under QB2, and pair B's are their mirror image at +4.5 and +7.5 um. The two resistors
  of a pair therefore see mirror images of each other's surroundings, which a straight rppd does
  not tell apart. Re1's emitter head runs out on Metal1 to |x| = 10 um and up on Metal3 outside the
  quad to its top-row transistor. Re2's emitter head rises on Metal3 at |x| = 4 um and crosses the
  axis on Metal2 to its bottom-row transistor, pair A's 0.5 um above that row's centre line and
  pair B's 0.5 um below it. The two crossing wires are 0.3 um wide.
- **Common tails.** The cascodes ap and an share one Metal2 drain strap (ta, x = -22.2 to -1.44 um),
  and bn and bp its mirror image (tb). One Metal3 wire from the strap at x = -6 um (+6 for tb) rises
  to the pair's Re row, where the two tail heads are joined on Metal1. The tail wire is about 6 um
  long.
- **Bridge resistors.** Rbp and Rbn lie across the axis in the 5.3 um gap between QA1 and QB1, one
  above the other, as two copies of one rppd turned horizontal. Rbp joins the top row's collectors
  (x1p of QA1, x2p of QB1) at the height of their pads, and Rbn joins the same row's bases (x1n of
  QA1, x2n of QB1). Each head reaches its pad on Metal1, 2.9 um for Rbp and 3.7 um for Rbn, so
  neither bridge adds a via, a riser or a track.
- **Tail cascodes.** The four 12-finger cascodes sit in one row just under y = 0, directly under
  the Re row.
- **Mirror array.** The 151 units and 2 filler dummies form one 9 x 17 array with a ring of dummies
  round it (11 x 19 places, pitch 4.6 x 16.6 um). Each row has a ptap1 under every unit and a vss
  rail. Drains and gates join Metal2 tracks over each row, and Metal3 buses at the sides gather
  them (gate lines and iin on the left, the four cascode sources and the input's xin on the right).
- **Bottom.** The five switch-driver sets, the replica cascode XMCI and RB (turned horizontal)
  lie under the array. The pins iin, code4 to code0, vdd and vss end at the bottom edge on Metal3.
  vdd runs only from its pin to the drivers' rail, because nothing above the drivers uses it.

The quad's piece is 23 um wide, its x tracks ending at x = -11.5 and +11.5 um, against 45.4 um when
the Rf pair and Ce lay beside it. The quad sits 4.8 um lower than before, because the Re row is one
resistor high where the earlier Re1 and Re2 lay in two rows, so the core is 4.8 um shorter.

## Common centroid

The input group has one unit at the array's centre and two point-symmetric about it. The four bit-0
units sit on the centre's four neighbours. Every other group, each tail's I0 group of 6 and its bit
groups of 2, 4, 8 and 16 units, is placed in point-symmetric pairs, and the four tails take turns
along each row, shifted by one place a row, so that no tail sits in a corner. The script prints the
following offsets, in unit pitches (x, y) from the array's centre.

| Group | Units | Centroid offset |
|---|---|---|
| input (XMI) | 3 | (0, 0) |
| each tail's I0 group and bit groups 1 to 4 | 6, 2, 4, 8, 16 | (0, 0) for all four tails |
| fillers | 2 | (0, 0) |
| bit 0 of ap, an, bp, bn | 1 each | (0, -1), (0, +1), (-1, 0), (+1, 0) |
| each whole tail | 37 | 0.027 off the centre, from its bit-0 unit alone |

The bit-0 units of a pair's two tails lie on opposite sides of the centre, so each common tail (ta
from ap and an, tb from bp and bn, 74 units) has its centroid on the array's centre.

## Wire budget

The bench `wire_budget` of `signoff/tsura_core.toml` reads the extracted netlist and prints the
budget's figures, which that configuration judges as rows. The following table gives them (signoff
run of `signoff/tsura_core.toml` with `-j 2` on this draw, with the common tails, the Re row and no
Rf or Ce, extracted core). Each figure counts every extracted capacitor on the net, to ground and to
every other net, and no device capacitance.

| Figure | Value | Budget |
|---|---|---|
| x1p, x1n, x2p, x2n: to ground and others plus twice the partner coupling | 7.30, 7.65, 7.49, 7.80 fF | at most 12 fF |
| partner couplings x1p-x1n and x2p-x2n | 1.89 and 1.94 fF | |
| x1 to x2 couplings, all four | 0.82 fF | |
| uncancelled x1 to x2 coupling, C(x1p,x2p) + C(x1n,x2n) - C(x1p,x2n) - C(x1n,x2p) | 0.051 fF | at most 0.2 fF |
| ta, tb (both cascodes' drain straps included) | 18.69, 18.69 fF | at most 20 fF |

Each common tail carries two cascodes, and most of its figure is theirs. Of ta's 18.69 fF, 11.67 fF
couple to the two cascodes' sources and 4.86 fF to their gates (iin), mostly between the PCell's
source and drain strips and its gates. One cascode drawn alone in a scratch cell, with the same strips and straps,
extracts 8.5 fF on its drain (5.7 fF to its source, 2.4 fF to its gate). The tail wire and the Re
heads add 1.9 fF to vss and less than 0.3 fF to everything else. Straps of 0.6 um with one via row
saved only 0.8 fF a cascode in the same scratch cell, so the straps were kept.

The x nodes carry 1.8 to 2.3 fF less than on the draw with Rf and Ce (9.09 to 9.99 fF). Their
tracks now end at 11.5 um from the axis instead of 22.7 um, and the Rf leads are gone. The
partner couplings fell from 2.33 and 2.44 fF, and the uncancelled coupling stays at 0.051 fF.

The emitter nets are not in the budget. In the same extracted netlist they carry 3.09 (ep) and
3.06 fF (en) for pair A and 3.14 and 2.95 fF for pair B. The two Re2 wires couple the pairs'
emitters by 0.76 fF where they cross the axis. The first draw of those wires, 0.5 um wide and
0.3 um apart, coupled them by 1.55 fF.

## Conductance of the drawn core

The row core_conductance reads the differential admittance across each pair at 15 GHz, code 31
(bench core_ac). The bench drives both pairs in phase with equal amplitude, so Rbp and Rbn carry no
signal current there, and the figures are those of the pairs alone. The following table gives the
pair A figures from the same run, with those of the schematic beside them (`signoff sim
signoff/tsura_core.toml core_ac --schematic`, five corners). Pair B lies within 0.0002 mS and
0.07 fF of pair A.

| Corner | Conductance | Capacitance | Schematic, conductance | Schematic, capacitance |
|---|---|---|---|---|
| tt | -0.922 mS | 9.8 fF | -0.918 mS | 6.3 fF |
| ss_cold | -0.910 mS | 10.4 fF | -0.905 mS | 6.9 fF |
| ss_hot | -0.783 mS | 10.7 fF | -0.778 mS | 7.2 fF |
| ff_cold | -1.033 mS | 9.1 fF | -1.030 mS | 5.6 fF |
| ff_hot | -0.909 mS | 9.3 fF | -0.906 mS | 5.8 fF |

The drawn core moves the conductance by less than 0.006 mS and adds 3.5 to 3.6 fF. The least
negative figure is at ss_hot on both netlists, within the row's bound of -0.76 mS. Note that the
bench's operating point converges only through ngspice's transient fallback at every corner: gmin
and source stepping stop on a singular matrix at the chokes' branches.

## Re-centring after extraction

This section was made on earlier draws, with Rf and Ce; the trim has not been run on the draw
above. The first part was made on the draw with the 8.1 um Ce and no bridges, where the extracted
core lowered the centre frequency. The following table gives the trim at tt at each step (bench
trim, tt, the extracted core from this script, the bias and the resonator as schematics with their
estimated wire loads).

| Netlist | c2x | f0 | \|S21\| at f0 | FBW | Rejection at 30 GHz |
|---|---|---|---|---|---|
| schematic core | 14 fF | 14.945 GHz | -1.17 dB | 24.3 % | 37.6 dB |
| extracted core | 14 fF | 14.752 GHz | -1.03 dB | 23.8 % | 35.1 dB |
| extracted core | 6 fF | 14.918 GHz | -1.09 dB | 24.2 % | 37.3 dB |
| extracted core | 2 fF | 15.008 GHz | -1.17 dB | 24.3 % | 38.5 dB |

c2x, the coils' own capacitance at the open ends where the pairs sit, is therefore 2 fF. The trimmed
code stays 15 at tt. Over the five corners, rejection at 30 GHz is least at ss_hot, 35.6 dB (signoff
run of commit 387a35b), against 35.1 dB at ss_hot on the schematic core in the first cut. The core's
differential conductance at code 31 was -1.217 mS on the extracted core against -1.182 mS on its
schematic, and its differential capacitance 8.8 fF against 4.3 fF (bench core_ac, tt).

On the redrawn core with the bridges, f0 rose to 15.36 GHz at tt with c2x = 2 fF (bench trim, tt).
It was re-centred by the coils, not by c2x: L2 and L3 went from 591 and 131 pH to 621 and 138 pH,
which gives 14.999 GHz at code 14 and keeps rejection at 30 GHz at 34.6 dB at tt, 33.7 dB at ss_hot
(bench trim at the five corners, commit c5d0c75; `doc/notes/terminations.md`).

## Failures on the way, with cause and fix

1. **The first quad missed the x-node budget.** With the partner tracks 0.4 um apart and the stubs
   running to x = +-32.4 um, each x node carried 16.4 to 17.6 fF by the budget's count, against
   12 fF. Fix: partner tracks 1.8 um apart and stubs that end at x = +-22.7 um (8.6 to 9.4 fF).
2. **The quad alone failed LVS with vdd open.** Its two vdd feeds at x = +-20 um join only in the
   DAC below. Fix: the DAC's vdd rail joins them; the quad's own trial marked vdd as joined.
3. **Sal.b between the two cells' Re on the axis** (draw with Rf and Ce). The salicide blocks of
   cell A's and cell B's Re were under 0.42 um apart. Fix: each Re moved 0.1 um outwards.
4. **NBL.a at the switch drivers.** The drivers' NWell boxes were wide enough that the deck made its
   own buried layer beside the ntap1's, leaving narrow pieces. Fix: each NWell box 2.94 um wide.
5. **f0 fell by 0.19 GHz on the extracted core,** from the x nodes' wiring (above). Fix: c2x from
   14 fF to 2 fF.
6. **The first planted Ce short crashed instead of failing.** The first version of the layout fault
   `dc_coupled_emitters` drew cell A's bridge to Ce's upper plate on Metal5, where it joins the
   lower plate; the upper plate then floats, the faulty copy's operating point fell back to a
   transient at every corner, and signoff rightly counted the crash as no catch. Fix: the slip is a
   stray TopVia1 from the bridge to the lower plate's margin, which shorts Ce with no floating
   plate; the kick then latches at tt (decay_db +164 dB, x1 at 158 mV) while the AC trim still
   looks right (code 16, -1.09 dB). The fault left with Ce, when the pairs moved to a common tail
   (`doc/notes/collector-feed.md`); the core's layout slip planted for the macro is now
   `bridge_open`, Rbp's strap to x2p left out, which lifts the ports' reflection to 1.0072 at tt
   (bench ports on the patched, extracted core).
7. **The first narrowed Re2 wire left QB2's emitter open.** The wide piece of Metal2 under the
   riser's Via2 was drawn on the wrong side of the riser for pair B, so its 0.3 um wire started
   beside the via, and LVS found QB2's emitter and pair B's Re2 on two nets. Fix: the wide piece
   from |x| = 4.25 to 3.5 um on both sides.
