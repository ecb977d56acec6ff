# Two-tone IIP3 and the code trimmed once

The bench iip3 (`benches/iip3.py`) measures in-band and out-of-band IIP3 at the trimmed code, as
Section IV of "A Q-enhanced coupled-resonator bandpass filter at 5 GHz in 0.13 um CMOS" measures
them. The bench trim_once (`benches/trim_once.py`) sets the code at 27 C and 1.2 V, as production
does, and judges that code at each corner's own supply and temperature. This note records the two
failures that the first version of iip3 met, their causes and fixes, and the runs behind the
figures.

## Trap was lost at each reset

The first run of iip3 set `option method=trap` once, before the loop of `alterparam`, `reset` and
`tran` over the levels. `reset` re-reads the deck, and with it the header's `.option method=gear
reltol=1e-4`, so every level ran with gear. A small LC deck shows it. After 20 ns its amplitude is
0.586 with no option and with trap set before `reset`, and 0.991 with trap set after `reset`.

The fix sets `option method=trap trtol=1e4` after each `reset`. `benches/compression.py` had set
trap in the same place, so its levels ran with gear; it now sets trap after each `reset` too. On
the design of commit a2137d5 that moves the input P1dB at tt from -18.8 dBm (gear) to -18.5 dBm
(trap), on a working copy of a2137d5 with only compression.py changed.

## Steps cut by the truncation-error control

The first run also let ngspice choose its steps below tmax. Steps of uneven length make the
discretisation vary in time, and it spreads each tone into false products of every order. These
stood some 20 dB under IM3 at -40 dBm a tone, beside the IM3 bins. A tighter reltol did not remove
them and cost four times the run time. A step pinned at tmax (`trtol=1e4`) removes them, at no cost.

The following table gives the runs that showed it. Each is the in-band deck of the first run at its
-40 dBm level (code 15 at tt, tones at 15.0 and 15.1 GHz, the cells of commit a2137d5), run by
plain ngspice with the kit's `.spiceinit` and one thread. The amplitudes are those of the bench's
DFT over the last 10 ns, in dBV.

| Method | Step | reltol | Time points | IM3 at 14.9 GHz | IM3 at 15.2 GHz | Bins beside the tones | CPU time |
|---|---|---|---|---|---|---|---|
| gear | chosen by ngspice | 1e-4 | 9219 | -104.00 | -101.52 | -130 to -149 | 42 s |
| gear | chosen by ngspice | 1e-6 | 33392 | -105.39 | -103.90 | -125 to -147 | 190 s |
| gear | pinned at T/40 | 1e-6 | 9066 | -104.50 | -103.15 | -178 to -221 | 44 s |
| gear | pinned at T/80 | 1e-6 | 18129 | -105.18 | -103.89 | -184 to -201 | 115 s |
| trap | pinned at T/40 | 1e-6 | 9066 | -105.15 | -103.85 | -178 to -216 | 47 s |
| trap | pinned at T/40 | 1e-4 | 9066 | -105.15 | -103.85 | -179 to -205 | 51 s |
| trap | pinned at T/80 | 1e-6 | 18129 | -105.36 | -104.09 | -184 to -200 | 100 s |

T is the period of the higher tone. With trap and a pinned step, halving the step moves IM3 by
0.2 dB and IIP3 by about 0.1 dB, and reltol 1e-4 gives the same figures as 1e-6. The bench therefore
keeps the header's reltol and a fortieth of the highest tone's period.

## Levels in the small-signal region

The first run swept -40 to -25 dBm a tone. The peak of two equal tones lies 6 dB above that of one,
so -25 dBm a tone compresses like one tone at -19 dBm, which is the input P1dB. The fitted IM3 slope
was 2.45. The levels are now -50 to -35 dBm in band and -35 to -20 dBm out of band, and the slopes
are 2.90 and 2.98.

## The runs behind the figures

The void first run (the cells of commit a2137d5, gear, uneven steps, code 15) printed an in-band
IIP3 of -11.5 dBm and an out-of-band IIP3 of +15.1 dBm. Its figures are not used. The following
figures come from `signoff sim signoff/tsura.toml BENCH --corner C` on the uncommitted cells that
followed a2137d5: the bridges between the resonators in the core and its layout, the 39.8 fF
emitter capacitor, and L2 and L3 scaled by 1.38. The trimmed code at tt is 14 on these cells.

| Bench, corner | Figures | Wall time |
|---|---|---|
| iip3, tt | code 14; iip3_inband_dbm -14.00 (low side -13.30); gain_inband_db -1.20; slope_im3_inband 2.90; iip3_outband_dbm +17.37; gain_outband_im3_db -1.19; gain_outband_tone_db -18.86; slope_im3_outband 2.98 | 6 min 0 s |
| trim_once, tt | code_once 14, code_own 14, distance 0; s21_db -1.19; f0_ghz 15.00; fbw_pct 18.97; decay_db -11.15 | 1 min 34 s |
| trim_once, ff_hot | code_once 11, code_own 10, distance 1; s21_db -0.73; f0_ghz 15.49; fbw_pct 15.51; decay_db -12.82 | 1 min 24 s |

At ff_hot the code set at 27 C and 1.2 V is one step above the corner's own. It raises |S21| at f0
by 0.5 dB, and the kick at that code + 2 still decays.
