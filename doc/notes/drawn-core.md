# The drawn core (`layout/tsura_core.py`)

`make layout` runs `layout/tsura_core.py`, a klayout.db script with the kit's PCells (SG13_dev) and
the kit's npn13G2 cell from `sg13g2_pr.gds`. It writes `build/layout/tsura_core.gds`, which is not
committed, prints each DAC group's centroid offset, and renders `doc/tsura_core.png`. The core is
103.0 x 259.2 um (26,703 um2 by signoff's figure). Its axis of symmetry is x = 0. The DAC lies
below y = 0 and the pair quad above it, and the four tails, vss and vdd cross y = 0 on Metal3 at
fixed places (tap at x = -12 um, tan at -4, tbn at +4, tbp at +12, vss at 0, vdd at -20 and +20).

## Floorplan

- **Pair quad.** The four npn13G2 (Nx = 1, one device a place) form one 2 x 2 cross-quad: QA1 and
  QB1 over QB2 and QA2. Both pairs therefore share a centroid. Each collector and base rises on its
  own Metal4 riser to five Metal5 tracks between the rows, in the order x1p, x1n, vss, x2n, x2p,
  with the partners 1.8 um apart. The x1 tracks leave to the left edge and the x2 tracks to the
  right edge, where the coils attach. Each x1 track crosses both x2 risers and each x2 track both x1
  risers, so the differential coupling between the resonators cancels, and the vss track shields
  x1 from x2 where they run side by side.
- **Re, Ce and Rf.** Re1 and Re2 of each cell lie under their cell's half of the quad, so that the
  tail wires land on them. Ce (5.1 x 5.1 um, 39.8 fF) and the Rf pair lie beside the quad. Ce's
  lower plate spans y = 2.4 to 8.7 um, so that the Metal5 bridge from Re2 (eb) still lands on it,
  and the TopMetal1 bridge from Re1 (ea) on its upper plate. Cell A is on the left and cell B is
  mirrored on the right.
- **Bridge resistors.** Rbp and Rbn lie across the axis in the 5.3 um gap between QA1 and QB1, one
  above the other, as two copies of one rppd turned horizontal. Rbp joins the top row's collectors
  (x1p of QA1, x2p of QB1) at the height of their pads, and Rbn joins the same row's bases (x1n of
  QA1, x2n of QB1). Each head reaches its pad on Metal1, 2.9 um for Rbp and 3.7 um for Rbn, so
  neither bridge adds a via, a riser or a track.
- **Tail cascodes.** The four 12-finger cascodes sit in one row just under y = 0, directly under
  the pairs. Their drains rise to the tail wires, which are about 5 um long.
- **Mirror array.** The 151 units and 2 filler dummies form one 9 x 17 array with a ring of dummies
  round it (11 x 19 places, pitch 4.6 x 16.6 um). Each row has a ptap1 under every unit and a vss
  rail. Drains and gates join Metal2 tracks over each row, and Metal3 buses at the sides gather
  them (gate lines and iin on the left, the four cascode sources and the input's xin on the right).
- **Bottom.** The five switch-driver sets, the replica cascode XMCI and RB (turned horizontal) lie
  under the array. The pins iin, code4 to code0, vdd and vss end at the bottom edge on Metal3.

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

## Wire budget

The bench `wire_budget` of `signoff/tsura_core.toml` reads the extracted netlist and prints the
budget's figures, which that configuration judges as rows. The following table gives them (signoff
run of `signoff/tsura_core.toml` on the redrawn core with the 5.1 um Ce and both bridge resistors,
extracted core; the same figures in the CI run on a clean clone of commit 16d69c5). Each figure counts every extracted capacitor on the net, to ground and to every
other net, and no device capacitance.

| Figure | Value | Budget |
|---|---|---|
| x1p, x1n, x2p, x2n: to ground and others plus twice the partner coupling | 9.09, 9.67, 9.80, 9.99 fF | at most 12 fF |
| partner couplings x1p-x1n and x2p-x2n | 2.33 and 2.44 fF | |
| x1 to x2 couplings, all four | 0.82 fF | |
| uncancelled x1 to x2 coupling, C(x1p,x2p) + C(x1n,x2n) - C(x1p,x2n) - C(x1n,x2p) | 0.051 fF | at most 0.2 fF |
| tap, tan, tbp, tbn (the cascode's own drain strap included) | 15.1, 14.9, 15.1, 14.8 fF | at most 20 fF |

The quad holds the coupling budget, so the pairs stay in one cross-quad. Against the earlier draw
(8.1 um Ce, no bridges), the x nodes gained 0.47 to 0.57 fF, mostly to vss from the bridges' heads
and leads. Each bridge couples its own two ends, which adds 0.023 fF to C(x1p,x2p) and 0.016 fF to
C(x1n,x2n). Rbn's x2n lead passes under the x1p track, which adds 0.010 fF to C(x1p,x2n), and
C(x1n,x2p) grows by 0.003 fF. The uncancelled coupling therefore rises from 0.025 to 0.051 fF. Note
that each bridge's 700 ohm is in parallel with its own coupling and dominates it at 15 GHz.

## Conductance of the redrawn core

The row core_conductance reads the differential admittance across each pair at 15 GHz, code 31
(bench core_ac). The bench drives both pairs in phase with equal amplitude, so Rbp and Rbn carry no
signal current there, and the figures are those of the pairs alone. The following table gives the
pair A figures from the same run, with those of the earlier draw (8.1 um Ce, no bridges) beside
them. Pair B lies within 0.001 mS and 0.26 fF of pair A.

| Corner | Conductance | Capacitance | Earlier draw, conductance |
|---|---|---|---|
| tt | -1.259 mS | 7.7 fF | -1.217 mS |
| ss_cold | -1.385 mS | 10.3 fF | -1.351 mS |
| ss_hot | -1.035 mS | 10.6 fF | -0.995 mS |
| ff_cold | -1.398 mS | 5.4 fF | -1.375 mS |
| ff_hot | -1.081 mS | 7.2 fF | -1.054 mS |

The smaller Ce makes the conductance 0.02 to 0.04 mS more negative and lowers the capacitance by
0.2 to 1.7 fF. On the schematic the core reads -1.210 mS and 2.5 fF at tt (`signoff sim
signoff/tsura_core.toml core_ac --schematic`).

## Re-centring after extraction

This section was made on the earlier draw (8.1 um Ce, no bridges). The extracted core lowered the
centre frequency. The following table gives the trim at tt at each
step (bench trim, tt, the extracted core from this script, the bias and the resonator as
schematics with their estimated wire loads).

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
3. **Sal.b between the two cells' Re on the axis.** The salicide blocks of cell A's and cell B's Re
   were under 0.42 um apart. Fix: each Re moved 0.1 um outwards.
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
   looks right (code 16, -1.09 dB).
