* fiel_dco: FIEL's DCO, a 4-stage pseudo-differential inverter ring on the vdco rail, lightly starved, tuned by a
* coarse and a fine bank on one node pair. Not a sign-off cell: it only joins its two leaves, which the sign-off
* supplies (decks .include this file):
* - fiel_dco_head (spice/fiel_dco_head.spice): the diode, the starve head, the head-gate filter and its bypass,
*   from ibias and byp to the ring's rail vr;
* - fiel_dco_core (spice/fiel_dco_core.spice, drawn by layout/fiel_dco_core.py): the ring on vr, the coarse and
*   fine banks, the dither unit and the unit drivers on vdco.
* Ports as the architecture's table: vdco vss ibias byp c0..c3 f0..f31 dith outp outn.
.subckt fiel_dco vdco vss ibias byp c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19
+ f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 dith outp outn
Xhead vdco vss ibias byp vr fiel_dco_head
Xcore vdco vss vr c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22
+ f23 f24 f25 f26 f27 f28 f29 f30 f31 dith outp outn fiel_dco_core
.ends fiel_dco
