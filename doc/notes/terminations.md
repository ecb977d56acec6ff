# Stability into other port terminations

With its ports at 100 ohm the macro was stable at every corner, but an integrator's driver that is
powered down or disconnected leaves the input port open, and the macro then oscillated. This note
records the cause, the options that were tried, the design that was taken and what stays open.

## What was seen

On the design before this change (extracted core with Ce = 99.7 fF, no bridges), a 20 uA, 20 ps
current kick across x1p/x1n at tt, code 17 (trimmed code 15 + 2), grew to an oscillation near
1.2 GHz with the input port open (late over early +161 dB) and with both ports open (+162 dB).
These are kicks of `benches/terminations.py` on that netlist. The model of the project, with the
core's admittance measured from 0.1 to 40 GHz in block runs (extracted core, tt, codes 0 to 31),
put |Sdd11| and |Sdd22| above 1 from 1.2 to 12 GHz: 1.065 at 9.4 GHz at code 15 and 1.079 at
10.0 GHz at code 17.

## Cause

Two effects overlap.

1. **Below the pair's Re-Ce corner** (about 2 GHz) each pair is a negative capacitance of about
   2 Ce with a conductance that falls from +0.5 mS (the collector feeds) through zero near 1.2 GHz
   (block run of the core, tt, code 17: -151 fF and +0.50 mS at 0.1 GHz, -67 fF and -0.05 mS at
   1.2 GHz). In the half circuit the node then obeys s² Cn τ + s (Cn + Gf τ - 2 Ce) + Gf = 0, with
   τ = 2 Ce a / gm, a = 1 + gm Re and Gf = 1/Rf: the node capacitance Cn must exceed
   2 Ce (1 - a/(gm Rf)). At 1.2 GHz the coils are nearly shorts, so the x node carries C3, C1 to N,
   c2x and the pair, and Cp to the port only while the port is terminated. With the port open, Cn
   falls to roughly 120 fF against 2 Ce (1 - a/(gm Rf)) of about 110 to 140 fF, and the mode near
   1.2 to 1.7 GHz grows.
2. **Above the corner the pair's conductance is flat** (-0.69 mS from 8 to 20 GHz at code 17),
   while the passband needs it only near 15 GHz. Out of band the input reflects almost all that it
   receives, so the pair's gain lifts the reflection above 1. The trim sets the net conductance at
   15 GHz, so any load that is flat in frequency moves the gain and the reflection together: the
   model with 0.5 to 2 mS more across x and the pair scaled up to the same |S21| at 15 GHz gave
   1.079 at code 17 each time.

## Options tried

Each option was first judged with the model (the core's measured admittance, the network's
equations, the trim on the model's own |S21|), then the taken ones on transistors.

| Option | Model, tt | Transistors, tt |
|---|---|---|
| Shunt resistor across each port's pins | 3 kohm: 1.003 at code 15, 1.017 at code 17; 2 kohm costs 0.57 dB at 15 GHz | not run |
| More flat conductance at x (0.5 to 2 mS), pair scaled up | 1.079 at code 17, unchanged | not run |
| Base-side or second emitter high-pass (one or two poles at 2 to 8 GHz), pair scaled up | 1.08 to 1.79: the phase shift tilts the passband | not run |
| Ce 99.7 -> 39.8 fF | 1.083 at code 17 | input open -11.8 dB, both open -55.6 dB (code 17) |
| Resistor bridges x1p-x2p and x1n-x2n, 500 ohm, Ce 99.7 fF | <= 1.0 at codes 14 and 16 | input open -10.7 dB, both open +161 dB (code 16) |
| Bridges 500 ohm and Ce 39.8 fF | <= 1.0 at codes 14 and 16 | input open -10.8 dB, both open -47.8 dB (code 16) |

The bridges work because x1 and x2 differ below the passband, where the bridge then carries
current, while near f0 the two resonators' voltages are close in amplitude; they cost rejection
and bandwidth, since they couple the resonators resistively. The model's sweep of the bridge with
Ce = 39.8 fF gave at code + 2: 0.998 to 0.999 at 400 to 800 ohm, 1.009 at 1 kohm and 1.023 at 1.2
kohm; rejection at 30 GHz 30.8 dB at 400 ohm, 33.6 dB at 600 ohm and 35.3 dB at 800 ohm,
against 38.7 dB without bridges. A bridge alone does not damp the mode in which both resonators
swing alike, which both ports open excite, hence the smaller Ce as well.

## The design taken

- Ce = 39.8 fF (cmim 5.1 x 5.1 um) in `cells/tsura_ngm.sp`.
- XRbp and XRbn, rppd 1 x 2.5 um (about 709 ohm), between x1p and x2p and between x1n and x2n, in
  `cells/tsura_core.sp`, drawn on the quad's axis (`layout/tsura_core.py`, doc/notes/drawn-core.md).
- f0 rose to 15.36 GHz at tt on the redrawn core (bench trim, tt). The coils were scaled from
  591/131 pH to 621/138 pH (the customer's 450/100 pH times 1.38), which keeps the 30 GHz
  rejection better than more c2x would (model: 34.6 dB against 33.2 dB with c2x = 14 fF). Bench
  trim at tt then gives code 14, f0 14.999 GHz, -1.19 dB, FBW 19.0 % and rejection 34.6 dB.

## What the fix costs

**Code 31 at the fast corners.** The smaller Ce raises the pair's gain at code 31: the kick31 ring's
loaded Q at ff_cold and ff_hot rose from about 55 to 628 and 625 (bench kick31 at the five
corners, commit c5d0c75, extracted core; it still decays, -7.6 and -7.7 dB). A sweep of Ce on that
extracted netlist (its two Ce instances edited in a copy of the netlist; kicks of kick.py and
terminations.py run on it by a scratch script) shows a narrow window:

| Ce (cmim side) | kick31 ring Q, ff_cold | both ports open at code + 2, tt / ss_cold |
|---|---|---|
| 39.8 fF (5.1 um), taken | 628 | -43.7 / -54.0 dB (bench terminations_both) |
| 45.9 fF (5.5 um) | 282 | -42.1 / -17.3 dB |
| 51.1 fF (5.8 um) | 199 | -11.9 / +148.7 dB: oscillates |
| 60.1 fF (6.25 um) | 139 | +154.8 / +156.9 dB |
| 76.4 fF (7.1 um) | 90 | +159.4 / +160.0 dB |

Ce stays at 39.8 fF, which keeps the margin where the trimmed code works; code 31 is not a code of
operation, and the datasheet says that codes more than two steps above the trim are not guaranteed
stable. On the schematic core (no extracted wiring) code 31 oscillates at ff_cold with every Ce,
the design before this change included (Q -269), so only the extracted core judges this margin.

**Input P1dB.** With the compression bench's trap kept after each reset, the input P1dB at tt is
-20.84 dBm on the extracted core (commit c5d0c75), against -18.5 dBm for the design before (trap,
a2137d5). The bridges cause it: on the schematic core -21.7 dBm with them and -20.3 dBm without
(Ce 39.8 fF in both); Ce 99.7 fF with the bridges gives -21.8 dBm. Three attempts to recover it, on
the schematic core at tt, did not: Re of about 97 and 123 ohm a side (-22.2 and -21.7 dBm), and
bridges of about 890 and 1100 ohm (-22.2 and -21.5 dBm; at 1100 ohm |Sdd11| is 1.010). The stretch
row stays unmet in `signoff/pending`. The port reflection and the stability into any single-port
termination were judged worth more to an integrator than 0.8 dB of compression.

**The band and the trim step.** The bridges couple the resonators resistively, so the band narrows
and the gain rises faster with the code near the trim. On commit c5d0c75 (bench trim at the five
corners, extracted core) FBW is 16.6 to 20.2 % (it was 23.3 to 24.8 %), rejection at 30 GHz is
33.7 to 35.1 dB (35.6 to 42.3 dB), and the largest step of |S21| for one code is 0.20 dB at the
slow corners, 0.33 dB at tt and 0.67 to 0.72 dB at the fast corners, over the design budget of
0.4 dB and within the specification's 2 dB.

## What stays open: both ports reactive at once

With both ports shorted or both loaded by 1 nH, the macro at the trimmed code + 2 oscillates at
every corner, near 16.5 GHz (shorted) and 14.2 GHz (1 nH); with both at 150 fF it oscillates at
ss_cold (bench terminations_both at the five corners, schematic of the bias and the resonator,
extracted core). Both ports open, and each port alone open, shorted, 150 fF or 1 nH, decay at
every corner. The 1 nH case is not a margin question: on transistors both ports at 1 nH decay at
code 0 (-8.5 dB) and oscillate from code 8 up (+151 dB), at tt (kicks of
`benches/terminations.py` on the redrawn core before the coils were rescaled). The model puts the
growth of that 13.6 GHz mode at sigma/omega = -0.032 at code 0 and +0.002 at code 8. With both
ports reactive the network has no external damping, and a mode then needs the pairs to stay below
the coils' own loss at its frequency, which the production trim, at about 1 dB of insertion loss,
does not leave. Three further attempts, in the model at tt, code + 2 (sigma/omega of the least
damped mode; positive grows):

1. A series R-C across each pair (200 ohm with 18 fF to 100 ohm with 30 fF) to cancel the
   passband's tilt: the passband flattens (peak 0.02 to 0.18 dB above the gain at f0), but both
   shorted still grows (+0.0021 to +0.0061), both at 1 nH grows at 200 and 300 ohm (+0.041), and
   |Sdd11| rises to 1.04 to 1.09.
2. A series resistor of 3, 5 or 10 ohm at each port pin: both shorted +0.0049 to +0.0051, both at
   1 nH +0.034 at 3 and 10 ohm.
3. One resistor pair (300 ohm, 1 kohm or 3 kohm) between any two nodes of the network, in one copy
   or across the copies, or to ground (507 cases, the pairs rescaled to the same trim each time).
   With a mode search from nine start frequencies, 43 cases seemed to damp both modes, four of
   them with rejection at 30 GHz of 25 dB or more and |Sdd11| at most 1.0 (resistors from y1 to
   y2 or between the mid taps of lines b1 and a2, across the copies). A denser search (start
   points every 0.75 GHz from 8 to 26 GHz, two damping starts each) finds the 13.6 GHz mode with
   both ports at 1 nH growing in each of these (+0.043 to +0.050), against +0.033 without them.

The row terminations_both therefore stays in `signoff/pending` with its figures; the datasheet
states that the two ports must not both be left reactive.

## After the collector feed

The pairs' collectors then moved from resistive feeds to feed coils with Rd, and the pairs' emitters
to a common tail (`doc/notes/collector-feed.md`). Each port alone still decays in every case at
every corner, with both ports open the ring decays faster than before (-18.7 to -22.2 dB), and both
at 150 fF decays at every corner. Both shorted now decays at ss_cold, by only -1.1 dB (its ring's
loaded Q changes sign within the fine run), and grows at the other four corners; both at 1 nH grows
at every corner, near 13.2 to 14.0 GHz with ring Q -16 to -18.5 (bench terminations_both at the
five corners on the extracted core; the CI run named in `signoff/pending`). The cause above is
unchanged: with both ports reactive nothing external damps the passband's modes, and the trim
leaves the pairs cancelling all but about 1 dB of the coils' loss. The row stays in
`signoff/pending`.

## With every block drawn

In the CI run on a clean clone of commit 621dc9f, with the reference and the resonator's kit devices
drawn and the coils re-centred (613.9 and 136.4 pH), both ports shorted grows at all five corners
(+23.1 dB at ss_hot to +40.9 dB at ff_hot), where before it decayed slowly at ss_cold; both at
1 nH grows as before (+49.4 to +52.4 dB); why the shorted case grew at ss_cold was not looked
into. Each port alone still
decays in every case (-14.8 to -29.1 dB), and the boundary for the other port is 19.3 to 19.5 Ω at
the worst corner, ff_hot (bench boundary at the same commit). No fourth attempt was made.
