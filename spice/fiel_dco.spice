* fiel_dco: 4-stage pseudo-differential inverter ring DCO on the vdco rail (FIEL).
* Stage k drives ak/bk from a(k-1)/b(k-1) with two inverters, and a weaker cross-coupled inverter pair
* between ak and bk sets the differential phase; stage 1 takes b4/a4 crossed (the ring's odd inversion).
* One node pair, a1/b1, carries all tuning: 4-bit binary cap_cmim coarse bank with bottom-plate NMOS switches
* (c = 1 puts the cap to vss), 32 thermometer NMOS-gate units f0..f31 and one dither unit (f = 1 adds capacitance).
* outp/outn = a3/b3, two stages after the tuned pair, so the buffer sees steep edges.
* The ring runs on vr, the drain of a PMOS head mirrored 17:1 from the diode XMB (vdco -> ibias; BIAS sinks
* 50 uA from ibias). Starve level: BIAS's constant-gm current rises where the ring is slow (62 uA at ss_hot,
* 44 uA at ff_cold, run with the real fiel_bias), so the starve sets the ring's spread S = f(ff_cold)/f(ss_hot):
* 17:1 gives S = 1.02-1.03 (band 0 and band 15, exploration runs); 19:1 gave 1.07, 15:1 0.99; a head limiting
* harder (l = 0.18u ring at 13:1) follows BIAS's current too closely (S 0.91).
* Sizes from char/tables (rows cited as corner,vsup,l_um,wn_um,wp_um,cload_ff of inv_delay.csv and
* corner,l_um,vgs,vds of gmid_*.csv) and from the exploration runs of the DCO itself.
.subckt fiel_dco vdco vss ibias c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ dith outp outn
* --- bias: diode and head ---
* XMB: gm/ID 14.8 at |vgs| 0.45 V, 1.04 uA/um (gmid_pmos.csv tt,0.5,0.45,0.5): 50 uA in 50 um; ibias then sits
* near vdco - 0.45 V, inside BIAS's compliance (0.3 V .. vdco - 0.2 V); a low Vov (about 0.1 V) keeps the head's
* saturation voltage, and so its drop at ss_hot, small. L = 0.5 um: the head's flicker current moves f directly.
XMB ibias ibias vdco vdco sg13_lv_pmos w=50u l=0.5u ng=10
* XMH: 17 x XMB, 0.85 mA at tt: S near 1 with BIAS's current (see above); DCO 0.85-0.9 mW (runs)
XMH vr ibias vdco vdco sg13_lv_pmos w=50u l=0.5u ng=10 m=17
* --- ring: L = 0.26 um throughout, twice minimum for flicker: speed allows it (inv_delay.csv
* ss_hot,0.95,0.26,2,4,10: 146 ps a stage unstarved; f_hi(0) = 557 MHz at ss_hot with the banks, 19 % over
* 468 MHz, margin for the extracted ring). PMOS bulks on vr (own well: no body effect). ---
* stage 1, the tuned pair: twice the other stages (wn 18u, wp 36u): it drives the banks, up to 0.9 pF a node in
* band 15, and slow edges there would waste current in stage 2. wp = 2 wn for equal edges (inv_delay.csv rows
* use wp = 2 wn; the PMOS carries 0.5-0.6 of the NMOS current per um, gmid tables at |vgs| = |vds| = 0.5 V).
XMPa1 a1 b4 vr vr sg13_lv_pmos w=36u l=0.26u ng=8
XMNa1 a1 b4 vss vss sg13_lv_nmos w=18u l=0.26u ng=4
XMPb1 b1 a4 vr vr sg13_lv_pmos w=36u l=0.26u ng=8
XMNb1 b1 a4 vss vss sg13_lv_nmos w=18u l=0.26u ng=4
XMLPa1 a1 b1 vr vr sg13_lv_pmos w=14.4u l=0.26u ng=4
XMLNa1 a1 b1 vss vss sg13_lv_nmos w=7.2u l=0.26u ng=2
XMLPb1 b1 a1 vr vr sg13_lv_pmos w=14.4u l=0.26u ng=4
XMLNb1 b1 a1 vss vss sg13_lv_nmos w=7.2u l=0.26u ng=2
* stages 2-4: wn 9u, wp 18u: with the head's 0.85 mA and the tuned stage's load these give f_hi(0) 557-571 MHz
* at ss_hot/ff_cold (runs); the latch pairs are 0.4 of the main inverters: strong enough to hold a and b in
* antiphase (the ring has a latched common-mode state if the latch is too weak), weak enough not to slow the edges.
XMPa2 a2 a1 vr vr sg13_lv_pmos w=18u l=0.26u ng=4
XMNa2 a2 a1 vss vss sg13_lv_nmos w=9u l=0.26u ng=2
XMPb2 b2 b1 vr vr sg13_lv_pmos w=18u l=0.26u ng=4
XMNb2 b2 b1 vss vss sg13_lv_nmos w=9u l=0.26u ng=2
XMLPa2 a2 b2 vr vr sg13_lv_pmos w=7.2u l=0.26u ng=2
XMLNa2 a2 b2 vss vss sg13_lv_nmos w=3.6u l=0.26u ng=1
XMLPb2 b2 a2 vr vr sg13_lv_pmos w=7.2u l=0.26u ng=2
XMLNb2 b2 a2 vss vss sg13_lv_nmos w=3.6u l=0.26u ng=1
XMPoutp outp a2 vr vr sg13_lv_pmos w=18u l=0.26u ng=4
XMNoutp outp a2 vss vss sg13_lv_nmos w=9u l=0.26u ng=2
XMPoutn outn b2 vr vr sg13_lv_pmos w=18u l=0.26u ng=4
XMNoutn outn b2 vss vss sg13_lv_nmos w=9u l=0.26u ng=2
XMLPoutp outp outn vr vr sg13_lv_pmos w=7.2u l=0.26u ng=2
XMLNoutp outp outn vss vss sg13_lv_nmos w=3.6u l=0.26u ng=1
XMLPoutn outn outp vr vr sg13_lv_pmos w=7.2u l=0.26u ng=2
XMLNoutn outn outp vss vss sg13_lv_nmos w=3.6u l=0.26u ng=1
XMPa4 a4 outp vr vr sg13_lv_pmos w=18u l=0.26u ng=4
XMNa4 a4 outp vss vss sg13_lv_nmos w=9u l=0.26u ng=2
XMPb4 b4 outn vr vr sg13_lv_pmos w=18u l=0.26u ng=4
XMNb4 b4 outn vss vss sg13_lv_nmos w=9u l=0.26u ng=2
XMLPa4 a4 b4 vr vr sg13_lv_pmos w=7.2u l=0.26u ng=2
XMLNa4 a4 b4 vss vss sg13_lv_nmos w=3.6u l=0.26u ng=1
XMLPb4 b4 a4 vr vr sg13_lv_pmos w=7.2u l=0.26u ng=2
XMLNb4 b4 a4 vss vss sg13_lv_nmos w=3.6u l=0.26u ng=1
* --- coarse bank on a1 and b1: bit j = 2^j LSB caps a node. LSB 4.83 x 4.83 um cmim (35 fF at 1.5 fF/um2): the
* coarse step is then 0.59 fine range at ss_hot (the largest: cmim wcs 1.1x while the MOS unit is smallest there),
* 0.36 at ff_cold (runs), <= 0.65 with overlap >= 0.35 designed. Switch 1.5 um x 2^j at l = 0.13 um: about
* 1 kOhm on for the LSB (gmid_nmos.csv tt,0.13,1.2,0.5: 336 uA/um), 35 ps with 35 fF against 150-300 ps edges;
* every bit scales cap and switch together so the off-state parasitic stays binary too. ---
XCC0a1 a1 bp0a1 cap_cmim w=4.83u l=4.83u
XCC0b1 b1 bp0b1 cap_cmim w=4.83u l=4.83u
XMS0a1 bp0a1 c0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMS0b1 bp0b1 c0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XCC1a1 a1 bp1a1 cap_cmim w=6.83u l=6.83u
XCC1b1 b1 bp1b1 cap_cmim w=6.83u l=6.83u
XMS1a1 bp1a1 c1 vss vss sg13_lv_nmos w=3.0u l=0.13u ng=1
XMS1b1 bp1b1 c1 vss vss sg13_lv_nmos w=3.0u l=0.13u ng=1
XCC2a1 a1 bp2a1 cap_cmim w=9.66u l=9.66u
XCC2b1 b1 bp2b1 cap_cmim w=9.66u l=9.66u
XMS2a1 bp2a1 c2 vss vss sg13_lv_nmos w=6.0u l=0.13u ng=2
XMS2b1 bp2b1 c2 vss vss sg13_lv_nmos w=6.0u l=0.13u ng=2
XCC3a1 a1 bp3a1 cap_cmim w=13.66u l=13.66u
XCC3b1 b1 bp3b1 cap_cmim w=13.66u l=13.66u
XMS3a1 bp3a1 c3 vss vss sg13_lv_nmos w=12.0u l=0.13u ng=4
XMS3b1 bp3b1 c3 vss vss sg13_lv_nmos w=12.0u l=0.13u ng=4
* --- fine bank: NMOS gate capacitors, gate = control, source and drain on the tuned node. f = vdd inverts the
* channel while the node is below vdd - Vth (most of the 0..vr swing); f = 0 leaves overlap and junction only.
* Unit 1.97 x 0.26 um: fine step u0 0.28 % at ff_cold (largest corner: vdd 1.26 V and a low Vth invert the most),
* 0.18 % at ss_hot (runs): u0 <= 0.3 % at every corner and u <= 0.23 % where 468 MHz sits at ss_hot.
* Units alternate between a1 (even f, dith) and b1 (odd f), which keeps the pair within one unit of balance. ---
XMF0 a1 f0 a1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF1 b1 f1 b1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF2 a1 f2 a1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF3 b1 f3 b1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF4 a1 f4 a1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF5 b1 f5 b1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF6 a1 f6 a1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF7 b1 f7 b1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF8 a1 f8 a1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF9 b1 f9 b1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF10 a1 f10 a1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF11 b1 f11 b1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF12 a1 f12 a1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF13 b1 f13 b1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF14 a1 f14 a1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF15 b1 f15 b1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF16 a1 f16 a1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF17 b1 f17 b1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF18 a1 f18 a1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF19 b1 f19 b1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF20 a1 f20 a1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF21 b1 f21 b1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF22 a1 f22 a1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF23 b1 f23 b1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF24 a1 f24 a1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF25 b1 f25 b1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF26 a1 f26 a1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF27 b1 f27 b1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF28 a1 f28 a1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF29 b1 f29 b1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF30 a1 f30 a1 vss sg13_lv_nmos w=1.97u l=0.26u
XMF31 b1 f31 b1 vss sg13_lv_nmos w=1.97u l=0.26u
* dither unit: a copy of a fine unit, so its step equals one fine step
XMFD a1 dith a1 vss sg13_lv_nmos w=1.97u l=0.26u
* --- estimated wire loads until drawn: the tuned pair runs across both banks (about 150 um of metal 2 each),
* the other ring nodes about 50 um, vr spans the ring ---
XCW1 a1 vss cparasitic c=15f
XCW2 b1 vss cparasitic c=15f
XCW3 a2 vss cparasitic c=5f
XCW4 b2 vss cparasitic c=5f
XCW5 outp vss cparasitic c=5f
XCW6 outn vss cparasitic c=5f
XCW7 a4 vss cparasitic c=5f
XCW8 b4 vss cparasitic c=5f
XCW9 vr vss cparasitic c=20f
XCW10 ibias vss cparasitic c=5f
.ends fiel_dco
