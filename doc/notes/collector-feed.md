# The collector feed without the resistor's drop

Before this change each collector was fed from vdd by an rppd Rf of about 970 ohm. Rf cost the
design in three ways. Its drop left the tail node at about 0.14 V at ss_cold and code 31, so more
tail current for linearity would have pushed the DAC into triode. Its conductance (0.5 mS across
each pair) had to be cancelled by the pairs, which set their current and noise. And a larger tail
current through the same Rf would have latched the pair at ss_cold. This note records the feeds
that were compared, why the pair's degeneration moved to a common tail, and the design taken.

Every run below is a bench of this project on a scratch copy of the schematic with the named change
(core as schematic, bias and resonator as schematics, tt unless named), not on the extracted core.
The trim, compression, ports and terminations benches are those of `signoff/tsura.toml`.

## Feeds compared

The following table gives the trim bench's figures at the trimmed code and the input P1dB of the
compression bench, on the schematic at tt.

| Feed | Trimmed code | f0 | FBW | Input P1dB | Note |
|---|---|---|---|---|---|
| Rf 970 ohm, split tails, Re 64 ohm and Ce 39.8 fF (design before) | 13 | 15.38 GHz | 17.6 % | -21.7 dBm | bridges in |
| Feed coil (2 x 5 nH) at the open ends x1, x2; Rf removed; same pair | 3 | 15.86 GHz | 13.3 % | not run | the loss to cancel falls about 2x |
| Same, common tail, Re about 450 to 560 ohm, Iref 10 to 16.7 uA, coils 1.07 x | 6 to 17 | 15.63 to 15.66 GHz | 10.4 to 10.7 % | -15.2 to -17.5 dBm | band too narrow |
| Feed coil (2 x 4 nH) at the port-side feeds a1, b2, common tail, Re about 450 ohm | 10 | 15.25 GHz | 18.9 % | -11.6 dBm | taken, with Rd (below) |
| Same, bridges removed | 13 | 14.84 GHz | 24.5 % | -12.3 dBm | \|Sdd11\| 1.085: bridges kept |
| Bases biased at vdd through 10 kohm, cross-coupled through 300 fF, Rf kept, Re 215 ohm common | none | | | | no code reaches -1 dB (code 31: -2.73 dB) |

A coil at the open ends adds an inductive susceptance where the resonator's voltage is largest,
which lowers its slope parameter's share of the coupling and narrows the band; the coupling and
feed capacitors would have to grow with it. At the port-side feed the coil leaves the resonator
nearly as it was: f0 moved by 0.1 GHz and the band kept its width without retuning. The DC current
then flows from the coil's tap through line a1 (or b2) to the pair, 7 ohm of coil loss.

Biasing the bases separately frees the emitters from the collectors' drop, but keeps Rf's loss and
adds the bias resistors' loss, so the pairs must supply still more conductance: with the same
degeneration no code reaches the crossing.

The model (`model/`, with the core's admittance and noise from block runs of the schematic core
with the common tail, tt, code 12) gives the same picture for the feed's place. The following table
gives its figures; the last row drops the feed coils, the ideal feed.

| Feed in the model | f0 | \|S21\| at f0 | FBW | Largest \|Sdd11\|, 0.1 to 40 GHz |
|---|---|---|---|---|
| Coil and Rd at a1, b2 (taken) | 15.266 GHz | -1.040 dB | 18.55 % | 0.99962 at 0.1 GHz |
| Coil and Rd at x1, x2 | 15.968 GHz | -0.904 dB | 12.01 % | 0.99961 at 0.1 GHz |
| No feed coil | 15.386 GHz | -0.904 dB | 16.71 % | 1.00158 at 0.5 GHz |

## Why the degeneration moved to a common tail

With split tails each emitter had its own DAC tail, and Re–Ce joined the emitters. The admittance
across pair A at 15 GHz, with feed coils at x and the DAC at code 15, was -1.03 mS with Re = 64 ohm (Ce 150 fF)
and -0.995 mS with Re of about 4 kohm (Ce 39.8 fF; block runs of the core with feed coils, tt): Re had
almost no effect. Each tail node carries the cascode's drain, about 61 fF, which at 15 GHz is about
174 ohm to ground and bypasses any Re larger than that. With both emitters taken through Re to one
common tail, that capacitance sits at the pair's virtual ground, and the pair's conductance follows
G = -1/(2 Re + 2/gm) (at code 15: -0.95 mS at Re of about 75 ohm, -0.44 mS at about 560 ohm, in
the same block runs). The feed coil's low DC resistance keeps the loop gain at DC far under one, so
the joined emitters do not latch the pair. The DAC keeps its four cascodes; two of them are joined
at each pair's tail.

## Damping the feed coil's mode

With the coil alone (Q = 10 at 15 GHz) and both ports open, the macro oscillated near 5.4 GHz with
0.28 V peak to peak across x1 (bench terminations_both, tt, kick of the trimmed code + 2). The coil
resonates with the feed node's capacitance, and with the ports open nothing else damps it. The
coil's series loss gives a parallel conductance of about w0 C / Q at that mode, against its loss of
1 / (Q w L) at f0, so a lower Q damps the mode about (f0 / 5.4 GHz)^2 = 7.7 times more than it
costs at f0. Rd, an rppd of about 90 ohm in series with each half, brings the feed's Q to about 4.
Both ports open then decay (-33.1 dB, ring Q 3.4 at 5.2 GHz), the trim at tt stays at code 12,
FBW 18.8 % and |Sdd11| at most 0.9996 (benches terminations_both, trim and ports at tt on the
schematic with the feed's loss raised to Q = 4). Rd is a kit device of the resonator cell, beside
Cp.

## Current, degeneration and the trim's range

Degeneration flattens G against the current, so more of it raises the input P1dB and shrinks the
trim's range in gain. Both corners of the rppd matter: the reference's current and Re follow the
same sheet resistance, so G scales with 1/R and the slow corners need about 20 % more of it than
the fast. The slow corners then trim high, where the steps are smallest, and the fast corners trim
low, where they are largest. The following table gives the trim bench at three corners for the
variants tried (feed at a1/b2, no Rd, schematic).

| Re a side | Iref | Trimmed code tt / ss_hot / ff_cold | Least rise, ss_hot | Step, ff_cold | P1dB, tt |
|---|---|---|---|---|---|
| about 310 ohm | 10 uA | 10 / 16 / 5 | 0.0798 dB | 0.40 dB | -14.5 dBm |
| about 310 ohm | 12.5 uA | 7 / 11 / 3 | 0.10 dB | 0.52 dB | not run |
| about 215 ohm | 10 uA | 7 / 12 / 4 | 0.12 dB | 0.55 dB | not run |
| about 215 ohm | 7.7 uA | 12 / 17 / 7 | 0.094 dB | 0.41 dB | -16.0 dBm |
| about 250 ohm | 8.7 uA | 11 / 16 / 6 | 0.090 dB | 0.41 dB | not run |

The row dac_monotonic needs a rise of at least 0.08 dB at every corner; the trim step's design goal
is 0.4 dB. On the schematic, Re of 215 ohm with the reference lowered to 7.7 uA balanced the two.
On the extracted core the balance moved: with 7.7 uA the fast corners' step fell to 0.22 to 0.23 dB
and ss_hot's least rise to 0.0796 dB, under the row (signoff run of the spec group on the extracted
core, not committed). The reference went back to its 10 uA, which moves every corner's trim about
five codes down: on the extracted core the trimmed codes are 8 at tt, 12 and 13 at ss_cold and
ss_hot and 5 and 4 at ff_cold and ff_hot, the least rise is 0.1045 dB (ss_hot) and the largest step
0.32 dB (ff_cold) (bench trim at the five corners, extracted core, before f0 was re-centred). The
current at the trimmed code, and with it the input P1dB, does not move with the reference: the trim
lands where the current gives the conductance that the network needs.

## The design taken

- `cells/tsura_ngm.sp`: no Rf and no Ce; Re = rppd 2 x 1.4 um (about 215 ohm) from each emitter to
  the pair's common tail.
- `cells/tsura_core.sp`: the DAC's outputs tap and tan join as pair A's tail, tbp and tbn as pair B's.
- `cells/tsura_coils.sp`: `tsura_feed`, a centre-tapped coil of 2 x 4 nH with the halves coupled by
  -0.6 (6.4 nH a side in the differential mode), Q = 10, 5 fF at each end; two instances in
  `cells/tsura.sp`, tapped at vdd. L2 and L3 went from 621 and 138 pH to 618 and 137.3 pH, which
  re-centres f0 at tt on the extracted core (14.967 GHz before).
- `cells/tsura_res.sp`: Rd, rppd 4 x 1.1 um (about 90 ohm), between each feed coil end and its feed
  node a1 or b2.
- The reference (10 uA) and the DAC are unchanged.

## The goals, on the extracted core

The design above met every goal at its first attempt on the extracted core. The following table
gives the figures of the CI run on a clean clone of commit 477b6c2 (five corners, 40 samples at
ss_cold) and of `signoff sim` runs of bench iip3 and kick31 on the same clone.

| Goal | Limit | Figure | Run |
|---|---|---|---|
| Input P1dB at tt | at least -17 dBm (stretch row -20 dBm) | -14.9 dBm | bench compression, CI run |
| In-band IIP3 at tt | at least -10 dBm | -9.1 dBm (out of band +23.4 dBm) | bench iip3 |
| Power at code 31, tt | at most 2.0 mW | 0.634 mW | bench power, CI run |
| NF at tt | at most 7.9 dB | 6.68 dB (model 6.68 dB) | bench model, CI run |
| Rejection at 30 GHz | at least 33.7 dB | 34.33 dB (ss_cold) | bench trim, CI run |
| Trim step | at most 0.4 dB | 0.32 dB (ff_cold) | bench trim, CI run |
| Trimmed codes with code + 2 inside the DAC | 0 to 31 | 4 to 13, samples 12 and 13 | benches trim and kick, CI run |
| Kick at code 31 | decays | -20.6 dB (ff_cold) to -38.7 dB | bench kick31 |

The row dac_monotonic (least rise 0.104 dB at ss_hot, limit 0.08 dB) and the single-port
termination rows (worst -15.1 dB, ff_cold) hold. Two attempts before it are recorded above: the
feed coil at the open ends (band too narrow, 10.4 to 10.7 %), and the reference at 7.7 uA (least
rise 0.0796 dB at ss_hot on the extracted core, under the row).

## A bench failure on the way

The core's block bench core_ac lost its collectors' DC feed with Rf. The first fix fed each x node
from vdd through an ideal choke; with the drive's 0 V source across each pair, the two chokes and
the source formed a loop of inductors and a source, which has no DC solution: ngspice's operating
point left the x nodes near 0.71 V, and the bench read -0.07 mS at code 31. Fix: one choke a pair,
the drive carrying the other side's current (1 H; -1.051 mS at tt, as in the CI run on a clean
clone of commit 531fa78, which used 1 mH).
