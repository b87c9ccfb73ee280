* fiel_dco_core: the DCO's core (FIEL), the drawn leaf: the 4-stage pseudo-differential inverter ring on vr, the
* coarse and fine banks and the dither unit on its tuned pair a1/b1, and the unit drivers on vdco.
* Stage k drives ak/bk from a(k-1)/b(k-1) with two inverters, and a weaker cross-coupled inverter pair between ak
* and bk sets the differential phase; stage 1 takes b4/a4 crossed (the ring's odd inversion).
* One node pair, a1/b1, carries all tuning: a 4-bit binary cap_cmim coarse bank and 32 thermometer fine units
* f0..f31 plus one dither unit, each a small cap_cmim; every cap has a bottom-plate NMOS switch (c = 1 or f = 1
* puts the cap's bottom plate to vss and adds its capacitance). All tuning capacitance is MIM, so the coarse step
* against the fine range holds over process (R21, P1): only the cap corner (0.9x to 1.1x) moves both alike.
* The fine and dither switches' gates are driven by unit drivers on vdco (R12): f0..f31 and dith arrive at VDD
* levels from the logic, and VDD reaches no node of the ring. c0..c3 drive the coarse switches' gates directly (VDD
* levels): a switch's on-resistance is all that VDD moves there.
* outp/outn = the third stage's pair, two stages after the tuned pair, so the buffer sees steep edges.
* vr: the ring's rail, the drain of the starve head in fiel_dco_head. vdco: the unit drivers' rail.
* Sizes from char/tables (rows cited as corner,vsup,l_um,wn_um,wp_um,cload_ff of inv_delay.csv and
* corner,l_um,vgs,vds of gmid_*.csv) and from runs of the DCO. Figures below, unless named: the dco bench on this
* core's extracted netlist at the three corners and the slow-cold and fast-hot crossings (`make spread`: `signoff
* sim signoff/fiel.toml dco --corner C`, the crossings with --at temp=-40 / temp=125 --at vdd=1.14 --at vdco=0.95).
* Layout: layout/fiel_dco_core.py draws this subcircuit, reading its device lines; every bench simulates the
* netlist extracted from that drawing (signoff/fiel.toml), and LVS compares the drawing with this subcircuit.
.subckt fiel_dco_core vdco vss vr c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19
+ f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 dith outp outn
* --- ring: L = 0.26 um throughout, twice minimum, for the ring's flicker (speed allows it: inv_delay.csv
* ss_hot,0.95,0.26,2,4,10 gives 146 ps a stage unstarved). PMOS bulks on vr (their own well: no body effect).
* Every width is 1.12 x that of the first drawn core (re-centring, R38): the MIM fine units took off the MOS units'
* fixed junction and overlap capacitance and moved the whole range up by about 8 % (f_hi(0) 547 against 506 MHz at
* ss_hot, f_lo(15) 411 against 389 at fast-hot on the bare schematic in the core bench, `signoff sim
* signoff/fiel_dco.toml core --corner C --schematic`, by hand), leaving range_low 1 % of room at the fast corners;
* scaling the ring and the banks together by k at the head's fixed current lowers f without moving R, u0 or s
* (d ln f / d ln k about -0.6 here, the ring lightly starved). k = 1.12: f_hi(0) 498.1 MHz at ss_hot (6.4 % over
* 468) and f_lo(15) 383.6 / 371.3 MHz at fast-hot / ff_cold (7.8 / 10.7 % under 416); f_hi(0) 545.4 / 601.1 at tt
* / ff_cold, 508.2 at slow-cold. The power stays the head's (0.810 / 0.740 / 0.898 mW at tt / ss_hot / ff_cold,
* band 0 fine 16) and larger devices lower the ring's flicker. ---
* stage 1, the tuned pair: twice the other stages: it drives the banks, up to 1.2 pF a node in band 15, and slow
* edges there would waste current in stage 2. wp = 2 wn for equal edges (inv_delay.csv rows use wp = 2 wn; the
* PMOS carries 0.5-0.6 of the NMOS current per um, gmid tables at |vgs| = |vds| = 0.5 V). Finger widths 5.04 and
* 4.03 um (multiples of 10 nm for the PCells' contacts).
XMPa1 a1 b4 vr vr sg13_lv_pmos w=40.32u l=0.26u ng=8
XMNa1 a1 b4 vss vss sg13_lv_nmos w=20.16u l=0.26u ng=4
XMPb1 b1 a4 vr vr sg13_lv_pmos w=40.32u l=0.26u ng=8
XMNb1 b1 a4 vss vss sg13_lv_nmos w=20.16u l=0.26u ng=4
XMLPa1 a1 b1 vr vr sg13_lv_pmos w=16.12u l=0.26u ng=4
XMLNa1 a1 b1 vss vss sg13_lv_nmos w=8.06u l=0.26u ng=2
XMLPb1 b1 a1 vr vr sg13_lv_pmos w=16.12u l=0.26u ng=4
XMLNb1 b1 a1 vss vss sg13_lv_nmos w=8.06u l=0.26u ng=2
* stages 2-4: half of stage 1. The latch pairs are 0.4 of the main inverters: strong enough to hold a and b in
* antiphase (the ring has a latched common-mode state if the latch is too weak), weak enough not to slow the edges.
XMPa2 a2 a1 vr vr sg13_lv_pmos w=20.16u l=0.26u ng=4
XMNa2 a2 a1 vss vss sg13_lv_nmos w=10.08u l=0.26u ng=2
XMPb2 b2 b1 vr vr sg13_lv_pmos w=20.16u l=0.26u ng=4
XMNb2 b2 b1 vss vss sg13_lv_nmos w=10.08u l=0.26u ng=2
XMLPa2 a2 b2 vr vr sg13_lv_pmos w=8.06u l=0.26u ng=2
XMLNa2 a2 b2 vss vss sg13_lv_nmos w=4.03u l=0.26u ng=1
XMLPb2 b2 a2 vr vr sg13_lv_pmos w=8.06u l=0.26u ng=2
XMLNb2 b2 a2 vss vss sg13_lv_nmos w=4.03u l=0.26u ng=1
XMPoutp outp a2 vr vr sg13_lv_pmos w=20.16u l=0.26u ng=4
XMNoutp outp a2 vss vss sg13_lv_nmos w=10.08u l=0.26u ng=2
XMPoutn outn b2 vr vr sg13_lv_pmos w=20.16u l=0.26u ng=4
XMNoutn outn b2 vss vss sg13_lv_nmos w=10.08u l=0.26u ng=2
XMLPoutp outp outn vr vr sg13_lv_pmos w=8.06u l=0.26u ng=2
XMLNoutp outp outn vss vss sg13_lv_nmos w=4.03u l=0.26u ng=1
XMLPoutn outn outp vr vr sg13_lv_pmos w=8.06u l=0.26u ng=2
XMLNoutn outn outp vss vss sg13_lv_nmos w=4.03u l=0.26u ng=1
XMPa4 a4 outp vr vr sg13_lv_pmos w=20.16u l=0.26u ng=4
XMNa4 a4 outp vss vss sg13_lv_nmos w=10.08u l=0.26u ng=2
XMPb4 b4 outn vr vr sg13_lv_pmos w=20.16u l=0.26u ng=4
XMNb4 b4 outn vss vss sg13_lv_nmos w=10.08u l=0.26u ng=2
XMLPa4 a4 b4 vr vr sg13_lv_pmos w=8.06u l=0.26u ng=2
XMLNa4 a4 b4 vss vss sg13_lv_nmos w=4.03u l=0.26u ng=1
XMLPb4 b4 a4 vr vr sg13_lv_pmos w=8.06u l=0.26u ng=2
XMLNb4 b4 a4 vss vss sg13_lv_nmos w=4.03u l=0.26u ng=1
* --- coarse bank on a1 and b1: bit j = 2^j LSB caps a node. LSB 5.44 x 5.44 um cmim (44 fF at 1.5 fF/um2): the
* coarse step is about 0.64 of the fine range at every corner and crossing (overlap 0.349 / 0.359 / 0.366 at
* ff_cold and fast-hot / tt / ss_hot and slow-cold: the banks are all MIM, so it holds over process; the row asks
* 0.25, the architecture 0.35 designed). R = f_hi(0) / f_lo(15) is 1.689 / 1.727 / 1.619 at tt / ss_hot / ff_cold,
* 1.823 at slow-cold and 1.547 at fast-hot, under 1.15 S' = 1.582 there (R21 missed, S' = 1.376 at band 15, fine
* 32): a larger step would take the overlap under 0.35 and a larger fine unit the spur (below; docs/failures.md).
* Switch 1.95 um x 2^j at l = 0.13 um: about 0.75 kOhm on for the LSB (gmid_nmos.csv tt,0.13,1.2,0.5: 336 uA/um),
* 33 ps with 44 fF against 150-300 ps edges; every bit scales cap and switch together so that the off-state
* parasitic stays binary too. ---
XCC0a1 a1 bp0a1 cap_cmim w=5.44u l=5.44u
XCC0b1 b1 bp0b1 cap_cmim w=5.44u l=5.44u
XMS0a1 bp0a1 c0 vss vss sg13_lv_nmos w=1.95u l=0.13u ng=1
XMS0b1 bp0b1 c0 vss vss sg13_lv_nmos w=1.95u l=0.13u ng=1
XCC1a1 a1 bp1a1 cap_cmim w=7.69u l=7.69u
XCC1b1 b1 bp1b1 cap_cmim w=7.69u l=7.69u
XMS1a1 bp1a1 c1 vss vss sg13_lv_nmos w=3.9u l=0.13u ng=1
XMS1b1 bp1b1 c1 vss vss sg13_lv_nmos w=3.9u l=0.13u ng=1
XCC2a1 a1 bp2a1 cap_cmim w=10.88u l=10.88u
XCC2b1 b1 bp2b1 cap_cmim w=10.88u l=10.88u
XMS2a1 bp2a1 c2 vss vss sg13_lv_nmos w=7.8u l=0.13u ng=2
XMS2b1 bp2b1 c2 vss vss sg13_lv_nmos w=7.8u l=0.13u ng=2
XCC3a1 a1 bp3a1 cap_cmim w=15.39u l=15.39u
XCC3b1 b1 bp3b1 cap_cmim w=15.39u l=15.39u
XMS3a1 bp3a1 c3 vss vss sg13_lv_nmos w=15.5u l=0.13u ng=4
XMS3b1 bp3b1 c3 vss vss sg13_lv_nmos w=15.5u l=0.13u ng=4
* --- fine bank: switched cap_cmim units. Unit k: a cmim from the tuned node (a1 for even k and dith, b1 for odd
* k) to its bottom plate bfk, and an NMOS switch from bfk to vss whose gate is the unit's driver output gk: f = 1
* (gk = vdco) grounds the bottom plate and adds the cmim; f = 0 leaves it in series with what the bottom plate
* sees besides: the switch's drain junction and overlap and the drawing's guard, about 2.3 fF. A MOS-gate unit (the first design) moved with
* its threshold against the swing (u_ss / u_ff 0.68: the coarse step 0.38-0.71 of the fine range, R 1.485 at
* fast-hot against 1.15 S' = 1.514: dco bench, CI run of commit 28db845); a MIM unit moves with the cap corner
* only, as the coarse caps do.
* Every unit in a tile of its own in the drawing, its bottom plate guarded by vss on every side (layout script), so
* the units are alike (extracted: every bottom plate 2.29 fF within 0.3 %) and the dither unit is one of them.
* Unit 1.90 x 1.90 um (5.4 fF at 1.5 fF/um2; MIM.a 1.14 um, MIM.f 1.3 um2): u0 (band 0, fine 8-24) 0.172 / 0.188 /
* 0.213 / 0.229 / 0.247 % at fast-hot / ff_cold / tt / ss_hot / slow-cold, under R21's 0.3 %; the unit at 468 MHz
* 0.187 / 0.222 / 0.147 % at tt / ss_hot / ff_cold (the model's tables), the largest setting the dither's spur (the
* logic bench's PRNG spectrum must stay under -35 dBc: it read -34.4 dBc at 0.257 %); u_ss / u_ff = 1.22 (the cap
* corner), over P1's 0.85. Switch 0.4 um at l = 0.13 um: about 5 kOhm on (58 uA at 0.3 V: gmid_nmos.csv
* tt,0.13,0.95,0.3, 144 uA/um), 27 ps with the unit's 5.4 fF against the ring's 150-300 ps edges, with a drain
* junction small against the unit.
* Units alternate between a1 (even f, dith) and b1 (odd f), which keeps the pair within one unit of balance. ---
XCF0 a1 bf0 cap_cmim w=1.9u l=1.9u
XMF0 bf0 g0 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF1 b1 bf1 cap_cmim w=1.9u l=1.9u
XMF1 bf1 g1 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF2 a1 bf2 cap_cmim w=1.9u l=1.9u
XMF2 bf2 g2 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF3 b1 bf3 cap_cmim w=1.9u l=1.9u
XMF3 bf3 g3 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF4 a1 bf4 cap_cmim w=1.9u l=1.9u
XMF4 bf4 g4 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF5 b1 bf5 cap_cmim w=1.9u l=1.9u
XMF5 bf5 g5 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF6 a1 bf6 cap_cmim w=1.9u l=1.9u
XMF6 bf6 g6 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF7 b1 bf7 cap_cmim w=1.9u l=1.9u
XMF7 bf7 g7 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF8 a1 bf8 cap_cmim w=1.9u l=1.9u
XMF8 bf8 g8 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF9 b1 bf9 cap_cmim w=1.9u l=1.9u
XMF9 bf9 g9 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF10 a1 bf10 cap_cmim w=1.9u l=1.9u
XMF10 bf10 g10 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF11 b1 bf11 cap_cmim w=1.9u l=1.9u
XMF11 bf11 g11 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF12 a1 bf12 cap_cmim w=1.9u l=1.9u
XMF12 bf12 g12 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF13 b1 bf13 cap_cmim w=1.9u l=1.9u
XMF13 bf13 g13 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF14 a1 bf14 cap_cmim w=1.9u l=1.9u
XMF14 bf14 g14 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF15 b1 bf15 cap_cmim w=1.9u l=1.9u
XMF15 bf15 g15 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF16 a1 bf16 cap_cmim w=1.9u l=1.9u
XMF16 bf16 g16 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF17 b1 bf17 cap_cmim w=1.9u l=1.9u
XMF17 bf17 g17 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF18 a1 bf18 cap_cmim w=1.9u l=1.9u
XMF18 bf18 g18 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF19 b1 bf19 cap_cmim w=1.9u l=1.9u
XMF19 bf19 g19 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF20 a1 bf20 cap_cmim w=1.9u l=1.9u
XMF20 bf20 g20 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF21 b1 bf21 cap_cmim w=1.9u l=1.9u
XMF21 bf21 g21 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF22 a1 bf22 cap_cmim w=1.9u l=1.9u
XMF22 bf22 g22 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF23 b1 bf23 cap_cmim w=1.9u l=1.9u
XMF23 bf23 g23 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF24 a1 bf24 cap_cmim w=1.9u l=1.9u
XMF24 bf24 g24 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF25 b1 bf25 cap_cmim w=1.9u l=1.9u
XMF25 bf25 g25 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF26 a1 bf26 cap_cmim w=1.9u l=1.9u
XMF26 bf26 g26 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF27 b1 bf27 cap_cmim w=1.9u l=1.9u
XMF27 bf27 g27 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF28 a1 bf28 cap_cmim w=1.9u l=1.9u
XMF28 bf28 g28 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF29 b1 bf29 cap_cmim w=1.9u l=1.9u
XMF29 bf29 g29 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF30 a1 bf30 cap_cmim w=1.9u l=1.9u
XMF30 bf30 g30 vss vss sg13_lv_nmos w=0.4u l=0.13u
XCF31 b1 bf31 cap_cmim w=1.9u l=1.9u
XMF31 bf31 g31 vss vss sg13_lv_nmos w=0.4u l=0.13u
* dither unit: a copy of a fine unit (and of its driver), so its step equals one fine step
XCFD a1 bfd cap_cmim w=1.9u l=1.9u
XMFD bfd gd vss vss sg13_lv_nmos w=0.4u l=0.13u
* --- unit drivers (R12): each unit's switch gate is driven by two inverters on vdco, so the gate sits at vdco or
* vss and VDD reaches no node of the ring (a VDD level on the first inverter's input only turns its PMOS off
* harder: vsg = vdco - vdd < 0). First inverter (XDIP/XDIN, output hk): minimum devices; it drives only the second
* inverter's gates (about 2 fF). Second inverter (XDOP/XDON, output gk): drives the switch's gate (about 0.5 fF);
* XDOP (w = 1 um at l = 0.13 um, 71 uA/um at |vgs| 0.95 V, |vds| 0.3 V: gmid_pmos.csv tt,0.13,0.95,0.3) holds gk at
* vdco against the bottom plate's swing coupled through the switch's gate-drain overlap, so the switch's
* on-resistance does not move with the ring's phase; XDON w = 0.3 um (gmid_nmos.csv tt,0.13,0.95,0.3: 144 uA/um)
* holds it at vss while the unit is off. ---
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
.ends fiel_dco_core
