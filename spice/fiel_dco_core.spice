* fiel_dco_core: the DCO's core (FIEL), the drawn leaf: the 4-stage pseudo-differential inverter ring on vr, the
* coarse and fine banks and the dither unit on its tuned pair a1/b1, and the unit drivers on vdco.
* Stage k drives ak/bk from a(k-1)/b(k-1) with two inverters, and a weaker cross-coupled inverter pair between ak
* and bk sets the differential phase; stage 1 takes b4/a4 crossed (the ring's odd inversion).
* One node pair, a1/b1, carries all tuning: a 4-bit binary cap_cmim coarse bank with bottom-plate NMOS switches
* (c = 1 puts the cap to vss), 32 thermometer NMOS-gate units f0..f31 and one dither unit (f = 1 adds capacitance).
* The fine and dither units' gates are driven by unit drivers on vdco (R12): f0..f31 and dith arrive at VDD levels
* from the logic, and VDD reaches no node of the ring. c0..c3 drive the coarse switches' gates directly (VDD
* levels): a switch's on-resistance is all that VDD moves there.
* outp/outn = the third stage's pair, two stages after the tuned pair, so the buffer sees steep edges.
* vr: the ring's rail, the drain of the starve head in fiel_dco_head. vdco: the unit drivers' rail.
* Sizes from char/tables (rows cited as corner,vsup,l_um,wn_um,wp_um,cload_ff of inv_delay.csv and
* corner,l_um,vgs,vds of gmid_*.csv) and from dco bench runs of the DCO (figures below: the CI run of commit
* 4f17ddb, `signoff sim signoff/fiel.toml dco --corner C`, the crossings with --at).
* Layout: layout/fiel_dco_core.py draws this subcircuit, reading its device lines; the estimated wire loads at the
* end (the XCW lines) stay until the core is back in the benches from its own extraction, and are not drawn.
.subckt fiel_dco_core vdco vss vr c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19
+ f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 dith outp outn
* --- ring: L = 0.26 um throughout, twice minimum, for the ring's flicker (speed allows it: inv_delay.csv
* ss_hot,0.95,0.26,2,4,10 gives 146 ps a stage unstarved). PMOS bulks on vr (their own well: no body effect). ---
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
* stages 2-4: wn 9u, wp 18u: with the head's 0.79 mA and the tuned stage's load these set f_hi(0) = 486 / 537 /
* 592 MHz at ss_hot / tt / ff_cold and 502 / 578 MHz at the slow-cold / fast-hot crossings, over the 468 MHz row
* with no headroom for extraction (R21: the layout re-centres the range from its own extraction, R18). The latch
* pairs are 0.4 of the main inverters: strong enough to hold a and b in antiphase (the ring has a latched
* common-mode state if the latch is too weak), weak enough not to slow the edges.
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
* coarse step is 0.38 / 0.51 / 0.64 of the fine range at ff_cold / tt / ss_hot, 0.40 at fast-hot and 0.71 at
* slow-cold (cmim wcs 1.1x where the MOS unit on vdco is smallest), for an overlap of 0.31 or more against the
* row's 0.25. Switch 1.5 um x 2^j at l = 0.13 um: about 1 kOhm on for the LSB (gmid_nmos.csv tt,0.13,1.2,0.5:
* 336 uA/um), 35 ps with 35 fF against 150-300 ps edges; every bit scales cap and switch together so that the
* off-state parasitic stays binary too. ---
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
* --- fine bank: NMOS gate capacitors, gate = the unit's driver output gk, source and drain on the tuned node.
* gk = vdco (f = 1) inverts the channel while the node is below vdco - Vth (most of the 0..vr swing); gk = 0
* leaves overlap and junction only. Unit 2.4 x 0.26 um: u0 (band 0, fine 8-24) 0.182 / 0.221 / 0.265 % at
* ss_hot / tt / ff_cold, 0.180 % at slow-cold, 0.231 % at fast-hot: under the 0.3 % that R21 allows, and the
* overlap at ss_hot 0.387 over the row's 0.25 (a smaller unit left it under 0.25: docs/failures.md). Units
* alternate between a1 (even f, dith) and b1 (odd f), which keeps the pair within one unit of balance. ---
XMF0 a1 g0 a1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF1 b1 g1 b1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF2 a1 g2 a1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF3 b1 g3 b1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF4 a1 g4 a1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF5 b1 g5 b1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF6 a1 g6 a1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF7 b1 g7 b1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF8 a1 g8 a1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF9 b1 g9 b1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF10 a1 g10 a1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF11 b1 g11 b1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF12 a1 g12 a1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF13 b1 g13 b1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF14 a1 g14 a1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF15 b1 g15 b1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF16 a1 g16 a1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF17 b1 g17 b1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF18 a1 g18 a1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF19 b1 g19 b1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF20 a1 g20 a1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF21 b1 g21 b1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF22 a1 g22 a1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF23 b1 g23 b1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF24 a1 g24 a1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF25 b1 g25 b1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF26 a1 g26 a1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF27 b1 g27 b1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF28 a1 g28 a1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF29 b1 g29 b1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF30 a1 g30 a1 vss sg13_lv_nmos w=2.4u l=0.26u
XMF31 b1 g31 b1 vss sg13_lv_nmos w=2.4u l=0.26u
* dither unit: a copy of a fine unit (and of its driver), so its step equals one fine step
XMFD a1 gd a1 vss sg13_lv_nmos w=2.4u l=0.26u
* --- unit drivers (R12): each unit's gate is driven by two inverters on vdco, so the gate sits at vdco or vss
* and VDD reaches no node of the ring (a VDD level on the first inverter's input only turns its PMOS off harder:
* vsg = vdco - vdd < 0). First inverter (XDIP/XDIN, output hk): minimum devices; it drives only the second
* inverter's gates (about 2 fF). Second inverter (XDOP/XDON, output gk): the unit's channel charge (about 5 fF x
* the node's 0.75 V swing, some 25-35 uA during an edge) flows through it. XDOP holds gk at vdco while the unit is
* on: w = 1 um at l = 0.13 um carries 71 uA/um at |vgs| 0.95 V, |vds| 0.3 V (gmid_pmos.csv tt,0.13,0.95,0.3; 56
* at ss_hot,0.13,0.95,0.3), about 4-5 kOhm: a gate bounce of some 0.1 V for 25 ps, against the ring's 150-300 ps
* edges. XDON holds gk at vss while the unit is off, where only the overlap capacitance couples (about 0.5 fF):
* w = 0.3 um (gmid_nmos.csv tt,0.13,0.95,0.3: 144 uA/um). ---
XDIPf0 h0 f0 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf0 h0 f0 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf0 g0 h0 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf0 g0 h0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf1 h1 f1 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf1 h1 f1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf1 g1 h1 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf1 g1 h1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf2 h2 f2 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf2 h2 f2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf2 g2 h2 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf2 g2 h2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf3 h3 f3 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf3 h3 f3 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf3 g3 h3 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf3 g3 h3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf4 h4 f4 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf4 h4 f4 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf4 g4 h4 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf4 g4 h4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf5 h5 f5 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf5 h5 f5 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf5 g5 h5 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf5 g5 h5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf6 h6 f6 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf6 h6 f6 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf6 g6 h6 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf6 g6 h6 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf7 h7 f7 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf7 h7 f7 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf7 g7 h7 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf7 g7 h7 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf8 h8 f8 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf8 h8 f8 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf8 g8 h8 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf8 g8 h8 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf9 h9 f9 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf9 h9 f9 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf9 g9 h9 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf9 g9 h9 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf10 h10 f10 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf10 h10 f10 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf10 g10 h10 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf10 g10 h10 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf11 h11 f11 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf11 h11 f11 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf11 g11 h11 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf11 g11 h11 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf12 h12 f12 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf12 h12 f12 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf12 g12 h12 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf12 g12 h12 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf13 h13 f13 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf13 h13 f13 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf13 g13 h13 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf13 g13 h13 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf14 h14 f14 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf14 h14 f14 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf14 g14 h14 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf14 g14 h14 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf15 h15 f15 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf15 h15 f15 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf15 g15 h15 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf15 g15 h15 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf16 h16 f16 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf16 h16 f16 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf16 g16 h16 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf16 g16 h16 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf17 h17 f17 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf17 h17 f17 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf17 g17 h17 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf17 g17 h17 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf18 h18 f18 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf18 h18 f18 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf18 g18 h18 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf18 g18 h18 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf19 h19 f19 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf19 h19 f19 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf19 g19 h19 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf19 g19 h19 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf20 h20 f20 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf20 h20 f20 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf20 g20 h20 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf20 g20 h20 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf21 h21 f21 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf21 h21 f21 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf21 g21 h21 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf21 g21 h21 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf22 h22 f22 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf22 h22 f22 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf22 g22 h22 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf22 g22 h22 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf23 h23 f23 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf23 h23 f23 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf23 g23 h23 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf23 g23 h23 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf24 h24 f24 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf24 h24 f24 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf24 g24 h24 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf24 g24 h24 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf25 h25 f25 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf25 h25 f25 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf25 g25 h25 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf25 g25 h25 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf26 h26 f26 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf26 h26 f26 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf26 g26 h26 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf26 g26 h26 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf27 h27 f27 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf27 h27 f27 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf27 g27 h27 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf27 g27 h27 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf28 h28 f28 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf28 h28 f28 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf28 g28 h28 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf28 g28 h28 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf29 h29 f29 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf29 h29 f29 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf29 g29 h29 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf29 g29 h29 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf30 h30 f30 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf30 h30 f30 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf30 g30 h30 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf30 g30 h30 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPf31 h31 f31 vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINf31 h31 f31 vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPf31 g31 h31 vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONf31 g31 h31 vss vss sg13_lv_nmos w=0.3u l=0.13u
XDIPdith hd dith vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XDINdith hd dith vss vss sg13_lv_nmos w=0.15u l=0.13u
XDOPdith gd hd vdco vdco sg13_lv_pmos w=1u l=0.13u
XDONdith gd hd vss vss sg13_lv_nmos w=0.3u l=0.13u
* --- estimated wire loads until the core is simulated from its own extraction: the tuned pair runs across both
* banks (about 150 um of metal 2 each), the other ring nodes about 50 um, vr spans the ring ---
XCW1 a1 vss cparasitic c=15f
XCW2 b1 vss cparasitic c=15f
XCW3 a2 vss cparasitic c=5f
XCW4 b2 vss cparasitic c=5f
XCW5 outp vss cparasitic c=5f
XCW6 outn vss cparasitic c=5f
XCW7 a4 vss cparasitic c=5f
XCW8 b4 vss cparasitic c=5f
XCW9 vr vss cparasitic c=20f
.ends fiel_dco_core
