# The boundary with one port reactive

With both ports reactive the macro can oscillate (`doc/notes/terminations.md`), and that stays
unmet. An integrator whose receiver powers a neighbouring stage down needs to know instead how much
resistance the other port must see for the macro to stay stable. This note records how the model
finds that range, what it gave at the five sign-off corners, and the kicks on transistors that
confirm its worst edge.

## Method

Bench boundary (`benches/boundary.py`, a command bench with no row) does the following at one
corner:

1. It makes the core's admittance table from block runs of the bias and the extracted core, as the
   model bench does: `core_run` of `benches/model_bench.py` at 0 C and 85 C, codes 0 to 28 in
   steps of four and code 31, 0.1 to 40 GHz in 0.1 GHz steps, without the noise runs, with the
   x nodes fed from vdd by the block runs' ideal 1 H inductors (`doc/notes/model.md`). The
   resonator's kit devices, Rd among them, are read in the same block run as in the model bench.
2. It runs the trim sweep on the transistors and takes the trimmed code + 2.
3. For each of the eight cases (input or output port open, shorted, at 150 fF or at 1 nH, each
   side to ground with the values of `model/ports.py`: open is 1 MΩ and shorted is 1 Ω a side),
   it closes the other port with a differential resistance R, R/2 from each pin to ground, and
   finds the least damped natural mode of the model from 0.1 to 40 GHz (`model/ports.py`,
   `boundary`). The mode search starts from the model bench's 28 start frequencies and from every
   0.75 GHz between 8 and 26 GHz, each at a loaded Q of 20 and of -3. The margin is sigma/omega of
   that mode; a negative margin decays.
4. R runs on a log grid from 2 Ω (the short's two halves) to 100 kΩ, eight points a decade. Where
   the margin changes sign between two grid points, the edge is bisected in log R until its bracket
   is narrower than 1 %, and the stable side of the bracket is reported. The stable set may be one
   interval, several or none; an interval that reaches the end of the grid is marked open.

The bench writes `boundary.txt` (one line an interval) and `boundary_points.txt` (the margin and
the mode's frequency at every R evaluated) in its run folder and prints the lowest and highest
stable R of each case. `doc/datasheet_tables.py --boundary` turns the table files of a run at
several corners into the datasheet's table.

The search has these limits. A sign change and back between two grid points (an unstable island
narrower than one grid step, 33 %) is not seen. Modes below 0.1 GHz and real modes (a latch) are
outside the search; the kicks below judge latch and slow growth on transistors. The model's least
damped mode is as good as the core table and the lumped coils: at tt the model's ring Q at the
trimmed code + 2 is 10.0 against 10.1 on transistors (datasheet, Section 3).

## Figures

The runs are `signoff sim signoff/tsura.toml boundary` on commit f505b06 with this bench added
in the working tree (extracted core; tsura_bias and tsura_res as schematics), at the five sign-off
corners. Two such runs gave identical table files; the datasheet's table is generated from the
second. Each case has one stable interval, and its upper end is the end of the grid, 100 kΩ. The
following table gives the lower end of the cases that have one, with the frequency of the least
damped mode there.

| Corner | Trimmed code | Input shorted | Input 1 nH | Output shorted | Output 1 nH |
|---|---|---|---|---|---|
| tt | 14 | 15.1 Ω, 15.86 GHz | 17.2 Ω, 15.00 GHz | 15.1 Ω, 15.86 GHz | 16.9 Ω, 15.00 GHz |
| ss_cold | 18 | 7.27 Ω, 15.54 GHz | 9.92 Ω, 14.66 GHz | 7.27 Ω, 15.54 GHz | 9.66 Ω, 14.67 GHz |
| ss_hot | 18 | 6.83 Ω, 15.52 GHz | 9.41 Ω, 14.64 GHz | 6.83 Ω, 15.52 GHz | 9.16 Ω, 14.64 GHz |
| ff_cold | 11 | 25.3 Ω, 16.21 GHz | 27.1 Ω, 15.38 GHz | 25.0 Ω, 16.21 GHz | 26.9 Ω, 15.38 GHz |
| ff_hot | 10 | 21.3 Ω, 16.20 GHz | 24.4 Ω, 15.36 GHz | 21.3 Ω, 16.20 GHz | 23.9 Ω, 15.37 GHz |

With the input or the output open, or at 150 fF, every mode decays from 2 Ω to 100 kΩ at every
corner. With a port shorted or at 1 nH the lowest stable R is 6.8 to 27 Ω, the highest at ff_cold,
so ff_cold is the worst corner, not ss_hot, where the terminations benches find their worst case;
ss_hot gives the lowest edges. The fast corners trim to the lowest codes (10 and 11); why their
edges lie higher was not isolated. The mode that grows below each edge lies in the passband,
14.6 to 16.2 GHz. As R falls towards 2 Ω the case approaches both ports reactive, which oscillates
on transistors (`doc/notes/terminations.md`). From 25 Ω up, the least damped mode at ff_cold has
sigma/omega of -0.004 (150 fF) and -0.017 (open).

## Confirmation on transistors

The narrowest case at the worst corner is the input at 1 nH at ff_cold (trimmed code 11, kicked
at code 13), with the model's edge at 27.1 Ω. `signoff sim signoff/tsura.toml boundary --corner
ff_cold --at confirm=1` reran the search (the same edges as the run above) and then kicked the
macro twice with the kick of `benches/terminations.py` as it stands on commit f505b06: 20 µA for
20 ps across x1p/x1n, a 22 ns transient, late (18 to 20 ns after the kick) over early (8 to 10 ns)
amplitude of the worse resonator. The input had 1 nH from each pin to ground and the output R/2
from each pin to ground.

| R at the output | Model | Resonator 1, early / late | Resonator 2, early / late | Late over early |
|---|---|---|---|---|
| 32.5 Ω (edge × 1.2) | decays | 206 µV / 16.8 µV | 237 µV / 19.4 µV | -21.7 dB |
| 22.6 Ω (edge / 1.2) | grows | 6.2 mV / 16.1 mV | 7.1 mV / 18.5 mV | +145.4 dB |

At 22.6 Ω the run ends 13.6 mV from its operating point, over the 1 mV latch limit, and its last
5 ns ring at 15.4 GHz (the peak of a Hann-windowed FFT, 0.2 GHz resolution), where the model's mode
at the edge lies (15.38 GHz): the macro oscillates. At 32.5 Ω it decays and rings at 15.2 GHz.
The transistors thus put the edge between 22.6 and 32.5 Ω, around the model's 27.1 Ω.

The same command was run once more on the working tree, in which the coils had moved to
`cells/tsura_coils.sp` and the kick of `benches/kick.py` and `benches/terminations.py` had been
rewritten (a fine run for the ring and a 40 ns coarse run against the operating point); neither
change was committed. The search gave the same edges at ff_cold. At 32.5 Ω the ring at 15.30 GHz
decays with a loaded Q of 321 and 170 (resonators 1 and 2) and the run ends within 2 µV of its
operating point; the model's margin there, about -0.0023 (between its grid points), is a loaded Q
of about 215. At 22.6 Ω the ring at 15.31 GHz grows (loaded Q -196 and -423), the coarse run
grows and ends 10.7 mV from the operating point (+27.1 dB past the latch limit). Only this case
was kicked; the other edges rest on the model.

## With the feed coils

Once the collectors were fed by the feed coils and Rd instead of resistors in the core (with the
DAC, the pairs' degeneration and the bias changed at the same time), the bench was run at tt alone:
`signoff sim build/schematic_core.toml boundary --corner tt --samples 0`, with the core as a
schematic (the configuration of `signoff/tsura.toml` without the core's layout key). The
transistors trimmed to code 12, and the model was searched at code 14.

| Case | Lowest stable R | Least damped from 25 Ω up (sigma/ω, frequency) |
|---|---|---|
| input or output open | 2 Ω (search end) | -0.0199 at 100 kΩ, 19.02 GHz |
| input or output shorted | 13.8 Ω | -0.0031 at 25.9 Ω, 16.15 GHz |
| input or output at 150 fF | 2 Ω (search end) | -0.0073 at 25.9 Ω, 16.63 GHz |
| input or output at 1 nH | 18.8 Ω | -0.0032 at 25.9 Ω, 15.30 GHz |

Every case is stable up to 100 kΩ, the search's end, and the input and output cases agree. Against
the earlier design at tt (table above, extracted core), the shorted edge is lower (13.8 Ω against
15.1 Ω) and the 1 nH edge higher (18.8 Ω against 17.2 and 16.9 Ω). The two runs differ in more than
the feed, and in the core's view, so neither change can be put down to the feed alone. The other
corners and the kicks on transistors were not rerun.

## The extracted core with the feed coil, five corners

`signoff sim signoff/tsura.toml boundary --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 5` on a clean
clone of commit 477b6c2 (extracted core, the final Iref of 10 uA and coils of 618 and 137.3 pH)
gives the datasheet's table: with one port shorted or at 1 nH the other needs at least 8.2 and
11.6 Ω at tt and 16.5 and 19.5 Ω at ff_cold, the worst corner; open and 150 fF are stable over the
whole search at every corner. The kicks on transistors (`--at confirm=1` at ff_cold, same clone)
put the narrowest edge, the input at 1 nH, between 16.3 Ω (+31.9 dB, ring Q -214 at 15.35 GHz)
and 23.4 Ω (-3.1 dB, ring Q 218 to 565), around the model's 19.5 Ω.

## What it means for the integrator

By the model, a differential resistance from 19.5 Ω to 100 kΩ at one port keeps every mode
decaying at every corner with the other port open, shorted, at 150 fF or at 1 nH, and the kicks
confirm the edge of the narrowest case at ff_cold. The macro has no power-down input. A receiver that powers a neighbour
down must therefore keep the other port resistive within that range; both ports reactive remain
unstable (`doc/notes/terminations.md`).
