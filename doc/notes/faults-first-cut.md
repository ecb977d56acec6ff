# Planted faults: first cut

Four faults stand in `signoff/tsura.toml`, each a patch under `tests/faults/` that signoff applies to
a copy of the project. Figures below are from the second whole sign-off run of the first cut
(`signoff run signoff/tsura.toml`, schematic of the four leaf cells, commit 3ae32c0).

| Fault | Guards | Outcome |
|---|---|---|
| `bias_resistor_open` (reference resistor removed) | the startup bench's guard, 0 when the forced Iref is under half of n·VT·ln K/R | caught: iref_ratio 0 at all five corners |
| `dc_coupled_emitters` (Ce removed, the emitters joined through Re) | the kick bench's latch check | caught at all five corners: the AC trim still looks right (codes 13 to 20, −1.04 to −1.13 dB) and the kick latches (decay_db +163 to +166 dB) |
| `no_startup` (start-up device xstart removed) | the start-up itself | not caught; a listed miss (below) |
| `negative_conductance` (ideal −0.5 mS across x1p/x1n) | the kick bench | caught at ss_cold only; a listed miss (below) |

## no_startup: the kit's reference starts without its start-up device

Cause: in this kit's models the beta multiplier has no stable zero-current state. With nb at 0 V the
wide xm2 (320 um) leaks 133 nA (tt) to 2.7 uA (ff_hot) into the PMOS mirror, and the loop's current
gain stays above 1 down to zero, so both ramps (10 ns and 1 ms) end at the running point: iref_ratio 1
at every corner with the device removed (startup, plain ngspice copies, tt, ss_cold, ff_hot; and the
fault run at all five corners). Making the zero state stable needs a shunt of about 1.4 % of Iref at
tt and 15 % at ff_hot (doc/notes/bias-first-cut.md), which would weaken the reference to let the fault
be seen; that is not done. The start-up still works when the loop is held off: with nb forced to 0 V,
x rises to 1.16 V and xstart injects 92 uA (plain ngspice, tt). The fault stays in as a listed miss.

## negative_conductance: the trim absorbs it, and at ss_hot the faulty copy cannot be simulated

- At tt, ff_cold and ff_hot the trim sees the extra −0.5 mS as gain and backs off by 5 to 6 codes
  (tt 15 → 9, ff_cold 13 → 8, ff_hot 12 → 7); the kick at the new code + 2 decays (−7.4, −11.0,
  −9.7 dB). The planted conductance sits across pair A's resonator, where the trim's own current can
  take it back.
- At ss_cold the feeds are 1.06 kΩ each (wcs), 0.47 mS across x1p/x1n at DC, less than the planted
  0.5 mS: the x1 node latches at 0.89 V and the kick bench prints decay_db +179 dB, a catch.
- At ss_hot the same latch stops the faulty copy's kick transient at its first time point ("The
  temperature limiting function received NaN" from the HBT's self-heating, then "timestep too small"),
  so the bench exits 1, and signoff counts a crash as no catch.
The fault stays in as a listed miss; the fault `dc_coupled_emitters` exercises the latch check at
every corner.

## With the drawn core

Once the macro simulates the extracted core, a fault that edits `cells/tsura_ngm.sp` no longer
reaches the simulated netlist. Three changes follow, with figures from the sign-off run of commit
387a35b (`make signoff`, extracted core) and one `signoff sim` of a faulty copy where named.

- `dc_coupled_emitters` is now a slip in the layout script, rebuilt by `make layout`: a stray
  TopVia1 joins cell A's bridge to Ce's upper plate with the margin of Ce's lower plate, so Ce is
  shorted. The kick latches at tt (decay_db +164 dB, x1 at 158 mV) while the AC trim still looks
  right (code 16, -1.09 dB) (`signoff sim` of the faulty copy, kick, tt). Its first version left
  Ce's upper plate floating and crashed instead (`doc/notes/drawn-core.md`).
- `unit_on_wrong_tail`, in `signoff/tsura_core.toml`, puts one bit-4 unit's drain via on the
  neighbouring tail's track. LVS fails (caught).
- `negative_conductance` is now caught: at ss_cold and ss_hot the x1 resonator latches (decay_db
  +178.9 and +178.4 dB), and at ss_hot the faulty copy no longer crashes. At tt, ff_cold and ff_hot
  the trim still takes the planted conductance back (codes 10, 9 and 8; decay_db -22.6, -19.2 and
  -20.7 dB). signoff counts a fault as caught when it turns a passing item into a failing one, so
  the pending row went.
