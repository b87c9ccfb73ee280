* fiel_dco: 4-stage pseudo-differential inverter ring DCO on the vdco rail (FIEL).
* Stage k drives ak/bk from a(k-1)/b(k-1) with two inverters, and a weaker cross-coupled inverter pair
* between ak and bk sets the differential phase; stage 1 takes b4/a4 crossed (the ring's odd inversion).
* One node pair, a1/b1, carries all tuning: 4-bit binary cap_cmim coarse bank with bottom-plate NMOS switches
* (c = 1 puts the cap to vss), 32 thermometer NMOS-gate units f0..f31 and one dither unit (f = 1 adds capacitance).
* The fine and dither units' gates are driven by unit drivers on vdco inside the block (R12): f0..f31 and dith
* arrive at VDD levels from the logic, and VDD reaches no node of the ring. c0..c3 drive the coarse switches'
* gates directly (VDD levels): a switch's on-resistance is all that VDD moves there.
* outp/outn = a3/b3, two stages after the tuned pair, so the buffer sees steep edges.
* The ring runs on vr, the drain of a PMOS head mirrored 17:1 from the diode XMB (vdco -> ibias; BIAS sinks
* about 47 uA from ibias, flat in temperature to +-2 %: see fiel_bias), through a low-pass of about 5 kHz on the
* head's gate (RF, CF) that keeps the starve path's flicker out of f; the diode's gate (dg) carries the same offset
* from the gate currents as the head's (RD, XMR, CB), so the ratio holds; byp bypasses both at start-up.
* Starve level and temperature (R15), from exploration runs of this ring alone on an ideal current, gates at vdco: d ln f / d ln I = 0.63 (tt, band 8,
* code 16, 50 -> 60 uA); at a fixed current the ring moves by -186 / -67 / +31 ppm/K at band 0 code 0 / band 8
* code 16 / band 15 code 32 (tt, -40 .. 125 C), and by 1.12 from ss to ff (27 C, band 0). With BIAS's first
* current (PTAT over rppd, x 1.66 over -40 .. 125 C) the ring followed it (R15); with the flat one the drift is
* what the dco bench prints (drift_ppm_per_k).
* Sizes from char/tables (rows cited as corner,vsup,l_um,wn_um,wp_um,cload_ff of inv_delay.csv and
* corner,l_um,vgs,vds of gmid_*.csv) and from the exploration runs of the DCO itself.
.subckt fiel_dco vdco vss ibias byp c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ dith outp outn
* --- bias: diode and head ---
* XMB: gm/ID 14.8 at |vgs| 0.45 V, 1.04 uA/um (gmid_pmos.csv tt,0.5,0.45,0.5): 50 uA in 50 um; ibias then sits
* near vdco - 0.45 V, inside BIAS's compliance (0.3 V .. vdco - 0.2 V); a low Vov (about 0.1 V) keeps the head's
* saturation voltage, and so its drop at ss_hot, small. L = 0.5 um: the head's flicker current moves f directly.
* Its gate is dg, joined to its drain ibias through RD and CB (see the filter below).
XMB ibias dg vdco vdco sg13_lv_pmos w=50u l=0.5u ng=10
* XMH: 17 x XMB, about 0.79 mA at tt (BIAS's 46.5 uA); DCO 0.80 mW at tt, 0.71-0.89 mW over the corners and
* crossings (band 0 fine 16, dco bench runs)
XMH vr hg vdco vdco sg13_lv_pmos w=50u l=0.5u ng=10 m=17
* --- the head's gate filter: BIAS's ib_dco and the diode carry flicker into f through d ln f / d ln I = 0.6: about
* -81 dBc/Hz at 1 MHz unfiltered, a frequency wander the bang-bang loop could not track (the model's jitter 1.3 ns,
* no lock: model bench at tt). RF and CF low-pass the head's gate; what passes is the head's own flicker (17 x the
* diode's area) and RF's thermal noise, filtered to the same corner: 4.4 / 4.0 / 5.4 kHz at tt / ss_hot / ff_cold,
* 3.0 kHz at ss, -40 C and 7.1 kHz at ff, 125 C (vdd 1.14, vdco 0.95), against 5.1 / 5.4 / 5.6 / 3.5 / 8.9 kHz
* for the thin-oxide CF before it (.ac runs, BIAS + DCO, byp = 0, a current into ib_dco, v(hg) at half power; the
* model bench read 5.3 / 5.5 / 5.6 kHz and a bias share of 3.7 / 2.3 / 3.8 ps on that circuit). Model bench at tt on
* this circuit (its bias path reading the capacitors, cap_cmim and the thick-oxide gates, as noiseless): corner
* 4.75 kHz, bias share 2.37 ps of 16.25 ps (the thin-oxide circuit in the same setup: 5.28 kHz, 3.70 of 17.23 ps).
* Gate currents (R26): no DC current flows in RF but the gate currents on hg, so hg sits I x RF above ibias. The
* thin-oxide CF (3840 um^2 of lv PMOS gate) leaked some 3 nA at tt and put hg 1.8-5.4 mV above ibias (the head's
* current 1.1-4.1 % under the mirror's ratio); this CF has no gate current. The head's own gate still leaks into
* hg (0.5 nA at tt, 1.9 nA at ff, 125 C): 0.2-1.0 mV across RF over the corners, and 0.2 mV across RF would need RF
* under about 100 kOhm at ff, 125 C (170 kOhm at tt) and some 180 pF for the corner. So the diode's gate (dg) is
* given the same offset instead: it sits behind RD, four RF segments in parallel (RF / 4, the same rhigh, matched in
* process, temperature and layout), with a replica of four times the head's gate current on dg (XMR, and XMB's own
* gate): dg - ibias = (4 I_h) x RF / 4 = hg - ibias, so the head and the diode see one vsg and the ratio holds.
* CB holds dg to ibias above some 35-70 kHz (RD's pole and zero), so the diode's own loop has a doublet there and no
* slow pole: ibias's impedance (.ac at tt) is 1432 Ohm at 1 kHz, rises to 2389 at 100 kHz and 2708 at 1 MHz, 2006
* at 10 MHz, with no peak (the thin-oxide design's: 1426, flat to 10 MHz). RD (CB + XMR + XMB) is short (about
* 4.5 us at tt) against RF CF (36 us), so when the bypass ends the diode's offset is set first and hg, lagging
* ibias as it falls, stays with dg: hg - dg peaks at 0.013 / 0.039 / 0.034 mV after byp falls (transients, tt /
* ss, -40 C / ff, 125 C, the ring's rail held at vdco - 0.25 V); a first cut with RD = 2 RF and RD's time
* constant equal to RF CF's (CB of 21 pF) peaked at 0.35 mV (ff, 125 C): ibias then falls with RF CF's time
* constant and hg lags it.
* hg - dg (DC operating points, BIAS + DCO, byp = 0; tt / ss_hot / ff_cold / ss, -40 C, vdd 1.14, vdco 0.95 / ff,
* 125 C, vdd 1.14, vdco 0.95): 0.093 / -0.010 / 0.074 / 0.118 / 0.040 mV with the ring's rail at its operating-point
* value (0.67-0.93 V), 0.000 / -0.005 / 0.013 / -0.005 / -0.004 mV with it held at vdco - 0.25 V, near its
* running mean (0.74-0.77 V at tt, model bench): the head's gate current falls as its vsd grows, and the replica is
* sized for the running ring. hg - ibias itself stays 0.53 / 0.18 / 0.76 / 0.32 / 1.01 mV: matched, not removed. ---
* RF: 800 kOhm of rhigh (1360 Ohm/sq, -2300 ppm/K; it carries no current but the head's gate current, so no
* flicker), 0.5 x 270 um
XRF ibias hg vss rhigh w=0.5u l=270u
* CF: two capacitors on one footprint, both between hg and vdco (the head's gate is referred to vdco, so the rail's
* noise stays common to both), neither with a gate current (none in the kit's models): thick-oxide PMOS gate (gate
* on hg, source, drain and well on vdco; depleted at vsg 0.35-0.57 V: 1.5-2.1 fF/um^2, 1.6 at tt, .ac runs at 1 MHz
* at each corner's hg) under cap_cmim (1.37-1.67 fF/um^2 over the cap corners, 1.52 at tt), 15 units of 40 x 20 um:
* 12,000 um^2 of footprint, about 37 pF at tt. cmim's bottom plate (MINUS) on vdco, its top plate on hg.
XCFH vdco hg vdco vdco sg13_hv_pmos w=40u l=20u m=15
XCFM hg vdco cap_cmim w=40u l=20u m=15
* RD: RF / 4, four 0.5 x 270 um rhigh segments in parallel (drawn beside RF, one orientation): 218 kOhm at tt. Its
* thermal noise is a quarter of RF's and reaches the head through RF CF as RF's does (ibias follows dg - ibias).
XRD1 ibias dg vss rhigh w=0.5u l=270u
XRD2 ibias dg vss rhigh w=0.5u l=270u
XRD3 ibias dg vss rhigh w=0.5u l=270u
XRD4 ibias dg vss rhigh w=0.5u l=270u
* XMR: the replica, thin-oxide PMOS gate on dg with source, drain and well on vdco (no channel current), the head's
* finger (5 x 0.5 um) and L. A head finger wired as the head (drain at the ring's rail) leaks 0.55-0.59 of an XMR
* finger at vsd 0.26 V (0.57 / 0.56 / 0.59 / 0.56 / 0.56 over the five corners and crossings; DC runs at each one's
* hg), so 4 x 170 head fingers need about 388 XMR fingers' worth, of which XMB's 10 (diode-wired) give 3-4: 384
* fingers, 960 um^2 (tuned on DC operating points at the held rail, above)
XMR vdco dg vdco vdco sg13_lv_pmos w=1920u l=0.5u ng=384
* CB: dg to ibias (no bias across it, so no gate current in any oxide; thick-oxide PMOS gate, well on ibias, 1.8
* fF/um^2 at 0 V, under cap_cmim), 4 units of 40 x 20 um: 3,200 um^2, about 11 pF at tt, about XMR's gate
* capacitance (the doublet's ratio is 2); 8 units halve the impedance's rise and double the time constant
XCBH ibias dg ibias ibias sg13_hv_pmos w=40u l=20u m=4
XCBM dg ibias cap_cmim w=40u l=20u m=4
* Area of the filter: CF 12,000 um^2, CB 3,200 um^2 (each MOS gate under its cmim), XMR 960 um^2 of gate, RF and
* RD 675 um^2 of rhigh body: about 17,000 um^2 (the thin-oxide design: 3840 um^2 of CF and 135 um^2 of RF).
* Re-measured on this circuit (dco bench, CI run of commit 4037116; tt / ss_hot / ff_cold / slow-cold / fast-hot):
* hg - dg settled 0.001 / 0.014 / -0.042 / 0.007 / -0.002 mV, hg - ibias 0.43 / 0.21 / 0.65 / 0.21 / 0.96 mV (over the
* architecture's 0.2 mV across RF: signoff/pending repair/R26); band 0, fine 0 with the bypass ended and settled
* against held on -0.048 / -0.068 / +0.033 / -0.057 / -0.091 % (the thin-oxide CF: -2.63 % at tt). Model bench, same
* run: the filter's corner 4.75 / 4.21 / 5.45 kHz, the starve path's share of the jitter 2.4 / 1.9 / 3.2 ps.
* --- bypass (R26, R27, P4): byp (VDD levels, from the sequencer fiel_seq) joins ibias to hg and to dg through
* transmission gates while it is high: from enable through the ring's start and the start-up wait, and again as
* soon as en falls, so that the head's gate follows the diode (some 40 ns with CF) instead of RF CF's time
* constant; it is low from before the band search's first count on. Both offsets start from zero when byp falls
* (above). byp reaches the switches through two inverters on vdco (as the unit drivers below), so the switches'
* gates swing 0..vdco. XSWN/XSWP: 10 um each, about 1 kOhm together at the diode's 0.55 V; XSGN/XSGP 5 um each
* (dg's 21 pF). The PMOS switches' wells are on ibias, not vdco: with the well on vdco XSWP's drain junction on hg
* (reverse biased by vsg) leaked 0.42-0.44 nA into hg at 125 C (DC operating points at ss_hot and ff, 125 C), some
* 0.3 mV across RF; on ibias their junctions sit within the offsets of zero bias, and the well's own junction loads
* ibias only. ---
XBI1 bb byp vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XBI2 bb byp vss vss sg13_lv_nmos w=0.15u l=0.13u
XBI3 s bb vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XBI4 s bb vss vss sg13_lv_nmos w=0.15u l=0.13u
XSWN ibias s hg vss sg13_lv_nmos w=10u l=0.13u
XSWP ibias bb hg ibias sg13_lv_pmos w=10u l=0.13u
XSGN ibias s dg vss sg13_lv_nmos w=5u l=0.13u
XSGP ibias bb dg ibias sg13_lv_pmos w=5u l=0.13u
* --- ring: L = 0.26 um throughout, twice minimum for flicker: speed allows it (inv_delay.csv
* ss_hot,0.95,0.26,2,4,10: 146 ps a stage unstarved; f_hi(0) = 486 MHz at ss_hot with the banks and the flat
* starve, the slowest of the corners and crossings (dco bench runs); no headroom for extraction is kept on the
* schematic (R21): the layout re-centres the range from its own extraction (R18)). PMOS bulks on vr (own well:
* no body effect). ---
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
* stages 2-4: wn 9u, wp 18u: with the head's 0.79 mA and the tuned stage's load these give f_hi(0) 486 / 537 /
* 592 MHz at ss_hot / tt / ff_cold, 502 at ss, -40 C and 578 at ff, 125 C, 1.14 V (dco bench runs); the latch pairs are 0.4 of the main inverters: strong enough to hold a and b in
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
* coarse step is then 0.38 / 0.51 / 0.64 fine range at ff_cold / tt / ss_hot, 0.40 at ff, 125 C and 0.71 at ss,
* -40 C (cmim wcs 1.1x while the MOS unit on vdco is smallest there; over the 0.65 designed, overlap 0.31 against
* the row's 0.25: dco bench runs). Switch 1.5 um x 2^j at l = 0.13 um: about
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
* --- fine bank: NMOS gate capacitors, gate = the unit's driver output gk, source and drain on the tuned node.
* gk = vdco (f = 1) inverts the channel while the node is below vdco - Vth (most of the 0..vr swing); gk = 0
* leaves overlap and junction only. Unit 2.4 x 0.26 um: with the gates at vdco (0.95-1.05 V) rather than VDD the
* channel inverts over less of the swing, and the first cut's 1.97 um left the overlap at ss_hot at 0.238, under
* the row's 0.25 (dco bench run). At 2.4 um u0 (band 0, fine 8-24) is 0.182 / 0.222 / 0.266 % at ss_hot / tt /
* ff_cold, 0.180 % at ss, -40 C and 0.231 % at ff, 125 C, 1.14 V (dco bench runs): u0 <= 0.3 % everywhere. Units alternate between a1 (even f, dith) and b1 (odd f), which
* keeps the pair within one unit of balance. ---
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
* --- unit drivers (R12): f0..f31 and dith arrive at VDD levels from the logic; each unit's gate is driven by
* two inverters on vdco, so the gate sits at vdco or vss and VDD reaches no node of the ring (a VDD level on the
* first inverter's input only turns its PMOS off harder: vsg = vdco - vdd < 0).
* First inverter (XDIP/XDIN, output hk): minimum devices; it drives only the second inverter's gates (about 2 fF).
* Second inverter (XDOP/XDON, output gk): the unit's channel charge (about 5 fF x the node's 0.75 V swing, some
* 25-35 uA during an edge) flows through it. XDOP holds gk at vdco while the unit is on: w = 1 um at l = 0.13 um
* carries 71 uA/um at |vgs| 0.95 V, |vds| 0.3 V (gmid_pmos.csv tt,0.13,0.95,0.3; 56 at ss_hot,0.13,0.95,0.3),
* about 4-5 kOhm: a gate bounce of some 0.1 V for 25 ps, against the ring's 150-300 ps edges. XDON holds gk at vss
* while the unit is off, where only the overlap capacitance couples (about 0.5 fF): w = 0.3 um
* (gmid_nmos.csv tt,0.13,0.95,0.3: 144 uA/um). ---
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
