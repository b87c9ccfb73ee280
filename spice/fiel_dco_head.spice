* fiel_dco_head: the DCO's starve head (FIEL): the diode, the head, the head-gate filter and its bypass. A schematic
* leaf: the core (fiel_dco_core) is drawn, this block is drawn later with the other blocks.
* The ring runs on vr, the drain of a PMOS head mirrored 17:1 from the diode XMB (vdco -> ibias; BIAS sinks about
* 47 uA from ibias, flat in temperature to +-2 %: see fiel_bias), through a low-pass of about 5 kHz on the head's
* gate (RF, CF) that keeps the starve path's flicker out of f; the diode's gate (dg) carries the same offset from
* the gate currents as the head's (RD, XMR, CB), so the ratio holds; byp bypasses both at start-up.
* Starve level (R15): d ln f / d ln I = 0.63 (tt, band 8, code 16, 50 -> 60 uA, the ring alone on an ideal
* current); the starve is light, so the ring's own delay sets f and its flicker stays low.
* Figures below: the CI run of commit 4f17ddb (dco and model benches at tt / ss_hot / ff_cold; slow-cold and
* fast-hot are the crossings ss, -40 C and ff, 125 C at vdd 1.14, vdco 0.95), or the runs named beside them.
.subckt fiel_dco_head vdco vss ibias byp vr
* --- bias: diode and head ---
* XMB: gm/ID 14.8 at |vgs| 0.45 V, 1.04 uA/um (gmid_pmos.csv tt,0.5,0.45,0.5): 50 uA in 50 um; ibias then sits
* near vdco - 0.45 V, inside BIAS's compliance (0.3 V .. vdco - 0.2 V); a low Vov (about 0.1 V) keeps the head's
* saturation voltage, and so its drop at ss_hot, small. L = 0.5 um: the head's flicker current moves f directly.
* Its gate is dg, joined to its drain ibias through RD and CB (see the filter below).
XMB ibias dg vdco vdco sg13_lv_pmos w=50u l=0.5u ng=10
* XMH: 17 x XMB, about 0.79 mA at tt (BIAS's 46.5 uA): the current that sets f_hi(0) with the ring's sizes (fiel_dco_core);
* DCO 0.805 / 0.728 / 0.894 mW at tt / ss_hot / ff_cold (band 0 fine 16)
XMH vr hg vdco vdco sg13_lv_pmos w=50u l=0.5u ng=10 m=17
* --- the head's gate filter: BIAS's ib_dco and the diode carry flicker into f through d ln f / d ln I = 0.6: about
* -81 dBc/Hz at 1 MHz unfiltered, a frequency wander the bang-bang loop cannot track. RF and CF low-pass the
* head's gate; what passes is the head's own flicker (17 x the diode's area) and RF's thermal noise, filtered to
* the same corner: 4.75 / 4.21 / 5.45 kHz (model bench), the starve path's share of the jitter 2.4 / 1.9 / 3.2 ps.
* Gate currents (R26): no DC current flows in RF but the head's gate current (0.5 nA at tt, 1.9 nA at fast-hot),
* so hg sits 0.2-1.0 mV above ibias; holding that under 0.2 mV across RF would need RF under about 100 kOhm at
* fast-hot and some 180 pF for the corner. So the diode's gate (dg) carries the same offset instead: it sits behind
* RD, four RF segments in parallel (RF / 4, the same rhigh, matched in process, temperature and layout), with a
* replica of four times the head's gate current on dg (XMR, and XMB's own gate): dg - ibias = (4 I_h) x RF / 4 =
* hg - ibias, so the head and the diode see one vsg and the ratio holds: hg - dg settled 0.001 / 0.014 / -0.042 mV
* at tt / ss_hot / ff_cold, 0.007 / -0.002 mV at slow-cold / fast-hot (dco bench), within the architecture's
* 0.2 mV; across RF itself 0.43 / 0.21 / 0.65 / 0.21 / 0.96 mV, matched, not removed.
* CB holds dg to ibias above some 35-70 kHz (RD's pole and zero), so the diode's own loop has a doublet there and no
* slow pole. RD (CB + XMR + XMB) is short (about 4.5 us at tt) against RF CF (36 us), so when the bypass ends the
* diode's offset is set first and hg, lagging ibias as it falls, stays with dg (the failures of RD's first cut are
* in docs/failures.md).
* RF: 800 kOhm of rhigh (1360 Ohm/sq, -2300 ppm/K; it carries no current but the head's gate current, so no
* flicker), 0.5 x 270 um
XRF ibias hg vss rhigh w=0.5u l=270u
* CF: two capacitors on one footprint, both between hg and vdco (the head's gate is referred to vdco, so the rail's
* noise stays common to both), neither with a gate current (none in the kit's models; a thin-oxide gate leaked its
* offset into f: docs/failures.md): thick-oxide PMOS gate (gate on hg, source, drain and well on vdco; depleted at
* vsg 0.35-0.57 V: 1.5-2.1 fF/um^2, 1.6 at tt, .ac runs at 1 MHz at each corner's hg) under cap_cmim (1.37-1.67
* fF/um^2 over the cap corners, 1.52 at tt), 15 units of 40 x 20 um: 12,000 um^2 of footprint, about 37 pF at tt
* for the 4-5 kHz corner with RF. cmim's bottom plate (MINUS) on vdco, its top plate on hg.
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
* finger at vsd 0.26 V (DC runs at each corner's and crossing's hg), so 4 x 170 head fingers need about 388 XMR
* fingers' worth, of which XMB's 10 (diode-wired) give 3-4: 384 fingers, 960 um^2 (tuned on DC operating points
* with the ring's rail held at vdco - 0.25 V, near its running mean)
XMR vdco dg vdco vdco sg13_lv_pmos w=1920u l=0.5u ng=384
* CB: dg to ibias (no bias across it, so no gate current in any oxide; thick-oxide PMOS gate, well on ibias, 1.8
* fF/um^2 at 0 V, under cap_cmim), 4 units of 40 x 20 um: 3,200 um^2, about 11 pF at tt, about XMR's gate
* capacitance (the doublet's ratio is 2); 8 units would halve the impedance's rise and double the time constant
XCBH ibias dg ibias ibias sg13_hv_pmos w=40u l=20u m=4
XCBM dg ibias cap_cmim w=40u l=20u m=4
* Area of the filter, estimated from its devices (not drawn): CF 12,000 um^2, CB 3,200 um^2 (each MOS gate under
* its cmim), XMR 960 um^2 of gate, RF and RD 675 um^2 of rhigh body: about 17,000 um^2.
* --- bypass (R26, R27, P4): byp (VDD levels, from the sequencer fiel_seq) joins ibias to hg and to dg through
* transmission gates while it is high: from enable through the ring's start and the start-up wait, and again as
* soon as en falls, so that the head's gate follows the diode (some 40 ns with CF) instead of RF CF's time
* constant; it is low from before the band search's first count on. byp reaches the switches through two
* inverters on vdco, so the switches' gates swing 0..vdco. XSWN/XSWP: 10 um each, about 1 kOhm together at the
* diode's 0.55 V; XSGN/XSGP 5 um each (dg's 21 pF). The PMOS switches' wells are on ibias, not vdco: with the well
* on vdco XSWP's drain junction on hg would leak 0.4 nA into hg at 125 C (0.3 mV across RF); on ibias their
* junctions sit within the offsets of zero bias, and the well's own junction loads ibias only. ---
XBI1 bb byp vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XBI2 bb byp vss vss sg13_lv_nmos w=0.15u l=0.13u
XBI3 s bb vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XBI4 s bb vss vss sg13_lv_nmos w=0.15u l=0.13u
XSWN ibias s hg vss sg13_lv_nmos w=10u l=0.13u
XSWP ibias bb hg ibias sg13_lv_pmos w=10u l=0.13u
XSGN ibias s dg vss sg13_lv_nmos w=5u l=0.13u
XSGP ibias bb dg ibias sg13_lv_pmos w=5u l=0.13u
* --- estimated wire load until drawn: ibias runs from the diode to the filter and the switches (about 50 um) ---
XCW10 ibias vss cparasitic c=5f
.ends fiel_dco_head
