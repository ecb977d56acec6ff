* tsura_ngm: the negative-gm cell of Tsura, one per resonator (pair A across x1p/x1n, pair B across
* x2p/x2n). A cross-coupled npn13G2 pair cancels the resonator's coil loss ("A Q-enhanced
* coupled-resonator bandpass filter at 5 GHz", Section III); the DAC's tails set its gm.
* Ports: xp xn (the resonator's open ends, also the collectors), tailp tailn (one tail a device,
* sunk by the DAC), vdd, vss.
*
* Design-review R1: each emitter has its own tail and the emitters are joined by a series Re-Ce.
* At DC the tails fix each collector current and the cross-coupled loop has no gain, so the pair
* cannot latch; at 15 GHz Ce is nearly a short and Re sets the degeneration. Per side the cell is
* 1/Rf - gm/(1 + gm*Ze/2), Ze = Re + 1/(jwCe), plus about 11 fF.
* Figures (bench ngm_ac, tt, ideal tails with 25 fF each, these netlists): the -1 dB crossing is at
* 77.7 uA a tail (gm 2.84 mS a device); there the cell is -1.25 mS + j w 10.6 fF a side at 15 GHz.
* Low-frequency stability (architecture): node capacitance > 2 Ce (1 - a/(gm Rf)), a = 1 + gm Re/2:
* 2 * 100 fF * (1 - 1.18/2.75) = 114 fF at the crossing, 142 fF at 130 uA, against about 350 fF at
* x (Cp, C3, C1, C2 and the pair, the coils being shorts at low frequency); ngm_kick decays.
.subckt tsura_ngm xp xn tailp tailn vdd vss
* Rf: collector feed, rppd 1 x 3.5 um = 969 ohm (260 ohm/sq + heads). About 1 mS a side that the
* pair must also cancel; the feed drop is 75 mV at the crossing current (budget <= 80 mV).
XRfp vdd xp vss rppd w=1u l=3.5u
XRfn vdd xn vss rppd w=1u l=3.5u
* Q1, Q2: Nx = 1 (one 0.96 x 0.12 um emitter; 60 to 130 uA each is far below the peak-fT
* current), bases DC-coupled to the opposite collector, substrate to vss.
XQ1 xp xn tailp vss npn13G2 Nx=1
XQ2 xn xp tailn vss npn13G2 Nx=1
* Re-Ce between the emitters. Re = 2 x 64 ohm (rppd 10 x 2.2 um, split so that the cell stays
* symmetric): gm*Re/2 = 0.18 at the crossing. It buys linearity for current: input P1dB about
* -18.4 dBm at the trimmed code, tt, against about -20 dBm with Re = 40 ohm, which crosses near
* 70 uA instead of 78 uA (transients at f0, docs/notes/ngm-res-first-cut.md).
* Ce = 99.7 fF (cmim 8.1 um square, the plan's limit of 100 fF): 106 ohm at 15 GHz, the least
* reactive degeneration the stability limit above allows.
XRe1 tailp ea vss rppd w=10u l=2.2u
XCe  ea eb cap_cmim w=8.1u l=8.1u
XRe2 eb tailn vss rppd w=10u l=2.2u
.ends tsura_ngm
