# The resonator network (`cells/tsura_res.sp`)

The network is a differential modified inverting-coupled resonator (MICR) filter after *Miniaturized
on-chip resonators using coupled inductors, and bandpass filters built on them* (Section IV, Fig. 16):
port, Cp, MICR1, node N with Ck to ground, MICR2, Cp, port. It is drawn as two mirrored copies, "p"
(inp to outp) and "n" (inn to outn).

Each MICR has two lines, P1 to X1 and P2 to X2. Each line is split by the mid-line shunt C3 into L2
(port side) and L3 (open end), with k = -0.9 between the matching segments of the two lines. Both
inductors are written from the port to the open end, so the odd mode sees L - M = 1.9 L, the
inverting coupling of the paper's equation (9). C1 joins P1 to P2 and X1 to X2, and C2 takes each
open end to ground. MICR1's P2 and MICR2's P1 are node N. Pair A sits on MICR1's input-side open
ends (x1p, x1n) and pair B on MICR2's output-side open ends (x2p, x2n).

## Coils

The coils are the specification's lumped model: ideal L and K with a series R = wL/Q at 15 GHz,
Q = 10, fixed over temperature (plain resistors with no temperature coefficient), and the coils' own
C1 and C2 as ideal capacitors. The customer's network (L2 = 450 pH, L3 = 100 pH, C2 = 25 fF) centres
passively at 17.3 GHz. The pair's own capacitance, about 11 fF a side at 15 GHz, takes the place of
part of C2 at the open ends where the pairs sit, so C2 there is 14 fF (parameter c2x) and the node
keeps the prototype's 25 fF. C2 stays 25 fF at the two inner open ends. The coils are scaled by
1.313 (L2 = 591 pH, L3 = 131 pH, the ratio kept), so that the Q-enhanced passband centres at
15.0 GHz at the -1 dB crossing: f0 15.00 GHz, FBW 24.1 % and rejection at 30 GHz 38.2 dB (bench
ngm_ac, tt, schematic). With c2x = 25 fF, re-centred by L x 1.272, the rejection is 34.5 dB.

## Shunts

C2, the coils' own capacitance to the substrate, is an ideal pair to vss. C3 and Ck are cap_cmim,
each drawn as one floating capacitor of half the prototype's value between the + and - copies. The
differential mode sees the full value on each side, at a quarter of the area of a pair to vss, and
the common mode sees none of it, so there is no common-mode resonance near the passband. The cmim
size follows C = 1.5 fF/um2 * w * l + 0.04 fF/um * 2 (w + l) (cmim_core CJ and CJSW, checked by an
AC run). Cp = 250 fF, Ck = 100 fF and C3 = 40 fF are the design values.

Rn (rppd 0.5 x 40 um, 20.5 kohm) gives the N island (MICR1's second line and MICR2's first line)
its only DC path, to vdd. It loads each side with 0.05 mS, which the model carries.

## Wire loads

The network stays a schematic, so it carries estimated wire loads to vss: 2 fF on each Cp-to-coil
wire (about 20 um of Metal5 at 0.1 fF/um), 4 fF on each side of N (Ck, Rn and two coil ends, about
40 um) and 1 fF on each C3-to-mid-tap wire (about 10 um). The x nodes carry none here: their wires
belong to the drawn core. The macro level (`cells/tsura.sp`) carries 10 fF on the iref line from the
bias to the core (about 100 um of Metal2).
