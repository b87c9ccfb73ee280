* fiel_bias: on vdd, with start-up and enable: a constant-gm beta multiplier (PTAT) and a Vgs loop (falling with
* temperature), both over rppd; ib_dco is the sum of a copy of each, mixed so that it is flat in temperature (R15).
* Core: M1 (diode) and M2 (8 x M1, K = 8) over R1 (rppd): 5 uA a leg at tt, weak-inversion current n Ut ln K / R1,
* PTAT over rppd (+170 ppm/K). Vgs loop: MV5's gate-source voltage across RV (rppd): Vgs falls with temperature.
* ib_dco = 4 copies of M1 (PTAT part, about 20 uA at tt) + 10 copies of the Vgs loop (about 26 uA): measured
* (benches/bias.sp at tt, -40 / 27 / 125 C) 46.9 / 46.5 / 47.8 uA, where a PTAT copy alone goes x 0.74 / 1 / 1.50
* (R15: the ring's frequency followed it). The mix also leans against the process: slow transistors raise
* Vgs, so the Vgs part grows where the PTAT part falls with the slow (high) resistors: 45.7 uA at ss_hot, 48.0 at
* ff_cold, 46.1 at ss and -40 C, 50.6 at ff, 125 C, 1.14 V (bias bench runs at those corners).
* Tried first (runs of the same bench): R1 in rsil (+3100 ppm/K cancels PTAT): flat in temperature, but the
* current followed rsil's corners (+-14 %) and the transistors: 43.9 uA at ss_hot, 64.1 at ff_cold, a ring spread
* S' of about 1.47 (dco exploration runs), over the frequency plan's 1.44.
* ib_ldo and ib_buf stay PTAT copies of M1 (5 uA).
* R3 (ib_dco shift <= 0.3 % for vdd 1.14 -> 1.20 V): every leg is cascoded on both sides (wide swing). The
* cascode gates come from resistor-biased replicas: vnc = vgs(M1C) + Ib R_NB and vpc = vdd - vsg(M5) - Ib R_PB
* (replicas at the cascodes' current density), so the bottom devices hold 0.12-0.2 V of vds and the PMOS mirror
* 0.15-0.27 V of vsd at every corner, and only the cascodes' drains move with vdd. The Vgs loop's output is
* copied from its resistor's current (MV3 = MV1, both cascoded at vpc), not from MV5, whose mirror MV2 has no
* cascode (see there). Measured 0.14 / 0.17 / 0.13 % at tt / ss_hot / ff_cold.
* Outputs mirror M1 (and MV6) directly: M1's drain (n1) and each output device's drain sit at vnc - vgs(cascode)
* at equal current density, so the ratio holds without a reference leg. Compliance: ib_dco's node, set by the
* DCO's diode on vdco, stays in 0.3 V .. vdco-0.2 V.
* Sized from char/tables/gmid_nmos.csv and gmid_pmos.csv; rows cited as corner,l_um,vgs,vds. Not trimmed.
.subckt fiel_bias vdd vss vdco en ib_dco ib_ldo ib_buf
* --- core, left leg: PMOS mirror M3, PMOS cascode M5, NMOS cascode M1C, M1 (diode through M1C, at nd1) ---
* M3/M4: 5 uA in 4.3 um = 1.16 uA/um, |vgs| 0.5 V, gm/ID 11, gm/gds 64 (gmid_pmos.csv tt,1,0.5,0.3);
* L = 1 um for matching and gain
XM3  n3  vp  vdd vdd sg13_lv_pmos w=4.3u l=1u
* M5/M6: 1.25 uA/um, |vgs| 0.47 V (gmid_pmos.csv tt,0.5,0.45,0.3 .. tt,0.5,0.5,0.3); L = 0.5 um: less vsg
XM5  nd1 vpc n3  vdd sg13_lv_pmos w=4u l=0.5u
* M1C: same density as M1 (1.25 uA/um), so n1 = vnc - vgs(M1C) = Ib R_NB: 0.150 / 0.196 / 0.121 V
XM1C nd1 vnc n1  vss sg13_lv_nmos w=4u l=1u
* M1: 5 uA in 4 um = 1.25 uA/um, vgs 0.31 V, gm/ID 16 (between gmid_nmos.csv tt,1,0.3,0.3 and tt,1,0.35,0.3);
* saturated from about 0.1 V of vds (4-5 Ut), L = 1 um for matching to the 10x output
XM1  n1  nd1 vss vss sg13_lv_nmos w=4u l=1u
* --- core, right leg: M4, M6, M2C, M2 (8 x M1) over R1; the PMOS diode closes at vp ---
XM4  n4  vp  vdd vdd sg13_lv_pmos w=4.3u l=1u
XM6  vp  vpc n4  vdd sg13_lv_pmos w=4u l=0.5u
* M2C: vp (= vdd - vsg(M4)) moves 1:1 with vdd, so this cascode alone takes the step; 0.16 uA/um (deep weak
* inversion), L = 2 um: 0.02 % less shift than L = 1 um (run); vds 0.28 / 0.45 / 0.59 V
XM2C vp  vnc n2  vss sg13_lv_nmos w=4u l=2u m=8
* M2: K = 8 (ln 8 = 2.1): a current error of M2 reaches the core current divided by about ln K, and
* gm2 R1 degenerates M2's gds; the first cut's K = 4 gave 0.32 %, K = 8 0.20 % (runs, see the report)
XM2  n2  nd1 ns  vss sg13_lv_nmos w=4u l=1u m=8
* R1: 17.2 kOhm (rppd 0.5 x 33.5 um): 5.0 uA at tt, V(ns) 85 / 117 / 67 mV (run; n Ut ln K in weak inversion)
XR1  ns  vss vss rppd w=0.5u l=33.5u
* --- cascode gate biases ---
* vnc: MB1 (half of M3: 2.6 uA) into the replica MNC (half of M1C: same density) over R_NB (56 kOhm):
* vnc = vgs(M1C) + 0.15 V. R_NB in rppd tracks R1, so Ib R_NB = (I R1) R_NB / (2 R1) is PTAT like the
* saturation voltage it provides
XMB1  nb1 vp  vdd vdd sg13_lv_pmos w=2.15u l=1u
XMB1C vnc vpc nb1 vdd sg13_lv_pmos w=2u l=0.5u
XMNC  vnc vnc rnb vss sg13_lv_nmos w=2u l=1u
XRNB  rnb vss vss rppd w=0.5u l=110u
* vpc: MB2 (half of M1: 2.1 uA) out of MPC (2.1 uA/um, 1.7 x M5's density: |vgs| 0.5 V, gmid_pmos.csv
* tt,0.5,0.5,0.3) over R_PB (77 kOhm): M3/M4 hold vsd 0.19 / 0.27 / 0.15 V at vdd 1.14 V. With R_PB = 56 kOhm
* and MPC at M5's density they held 0.11 V and the shift was 0.31 % (run, see the report)
XMB2  nb2 nd1 vss vss sg13_lv_nmos w=2u l=1u
XMB2C vpc vnc nb2 vss sg13_lv_nmos w=2u l=1u
XMPC  vpc vpc rpb vdd sg13_lv_pmos w=1u l=0.5u
XRPB  vdd rpb vss rppd w=0.5u l=150u
* --- outputs: cascoded sinks, copies of M1C/M1 (4x into ib_dco, 1x, 1x) ---
* ib_dco's PTAT part: 4 x 5 uA at tt (with the Vgs part's 10 x, below: the mix that is flat in temperature. At
* -40 / 27 / 125 C a PTAT copy alone measured x 0.74 / 1 / 1.50 (bias bench, Vgs part's output off) and cv / RV of
* a first Vgs loop x 1.18 / 1 / 0.76: about 2 parts of Vgs to 1 of PTAT, then set by runs of the whole block)
XMO1  ib_dco vnc no1 vss sg13_lv_nmos w=4u l=1u m=4
XMO1B no1    nd1 vss vss sg13_lv_nmos w=4u l=1u m=4
XMO2  ib_ldo vnc no2 vss sg13_lv_nmos w=4u l=1u
XMO2B no2    nd1 vss vss sg13_lv_nmos w=4u l=1u
XMO3  ib_buf vnc no3 vss sg13_lv_nmos w=4u l=1u
XMO3B no3    nd1 vss vss sg13_lv_nmos w=4u l=1u
* --- start-up: while the core is off, MS1 raises x; MS3/MS4 pull vp and vpc down, current flows into nd1;
* once nd1 is up, MS2 holds x at 2-5 mV and the start-up draws only MS1's trickle ---
* MS1: 0.29 / 0.16 / 0.48 uA (run); W minimum, L = 20 um to keep it that small
XMS1 x  enb vdd vdd sg13_lv_pmos w=0.15u l=20u
* MS2: at nd1 = 0.3 V sinks 3.4 uA (gmid_nmos.csv tt,1,0.3,0.3, 0.85 uA/um x 4 um), ten times MS1
XMS2 x  nd1 vss vss sg13_lv_nmos w=4u l=1u
XMS3 vp  x vss vss sg13_lv_nmos w=0.5u l=1u
XMS4 vpc x vss vss sg13_lv_nmos w=0.5u l=1u
* --- enable: en low (enb high) pulls every gate to its off rail and holds the start-up off ---
XMI1 enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMI2 enb en vss vss sg13_lv_nmos w=0.15u l=0.13u
XMD1 nd1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMD2 vnc enb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMD3 vp  en  vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMD4 vpc en  vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMD5 x   enb vss vss sg13_lv_nmos w=0.3u l=0.13u
* --- estimated wire loads until drawn (ib_dco and ib_ldo run to other blocks) ---
XCW1 nd1 vss cparasitic c=3f
XCW2 vp  vss cparasitic c=3f
XCW3 vnc vss cparasitic c=3f
XCW4 vpc vss cparasitic c=3f
XCW5 ib_dco vss cparasitic c=10f
XCW6 ib_ldo vss cparasitic c=10f
XCW7 ib_buf vss cparasitic c=5f
* --- Vgs loop (R15): MV5 sets cv = its Vgs at the loop's current; the follower MV4 puts that current through RV,
* I = Vgs(MV5) / RV, about 2.6 uA at tt; MV1 (diode through its cascode MV1C, as M4/M6) carries it and MV2 copies
* it into MV5, so MV5's Vgs is the one at I. Vgs falls with temperature (cv 0.31 / 0.27 / 0.18 V at -40 / 27 /
* 125 C, tt, runs) and rises with slow transistors (0.23 V at ss_hot against 0.18 V at tt, 125 C).
* MV1/MV2/MV3: the core's M3/M4 (4.3 um, l = 1 um; gmid_pmos.csv tt,1,0.5,0.3, 1.16 uA/um at 5 uA: here lower)
XMV1  nv1 pv  vdd vdd sg13_lv_pmos w=4.3u l=1u
XMV1C pv  vpc nv1 vdd sg13_lv_pmos w=4u l=0.5u
* MV2: no cascode: its drain bv sits at cv + vgs(MV4) (0.20-0.74 V), which leaves no room for one at ss, -40 C
* (MV2 held 0.10 V with a cascode, and ib_dco moved 0.47 % for the VDD step, run). Its error for the VDD step
* reaches I only through MV5's Vgs: divided by about Vgs / (n Ut), 8-10
XMV2  bv  pv  vdd vdd sg13_lv_pmos w=4.3u l=1u
* MV4: follower, wide and in weak inversion (8 um, l = 0.5 um, 0.32 uA/um) so that its vgs, and bv, stay low
XMV4  pv  bv  cv  vss sg13_lv_nmos w=8u l=0.5u
* RV: 104 kOhm (rppd 0.5 x 200 um): cv / RV = 2.6 uA at tt
XRV   cv  vss vss rppd w=0.5u l=200u
* MV5: 0.65 uA/um at tt, Vgs 0.27 V (between gmid_nmos.csv tt,1,0.25,0.3 and tt,1,0.3,0.3: weak inversion, where
* Vgs falls fastest with temperature); l = 1 um as M1
XMV5  bv  cv  vss vss sg13_lv_nmos w=4u l=1u
* loop compensation: bv (high impedance: MV2 against MV5) is the dominant pole; without it the loop oscillated
* (cv swung 0.02-0.46 V, run). 1 pF (PMOS gate, 80 um2, inverted: its gate sits 0.4-1 V below vdd) puts the
* loop's unity gain near gm(MV5) / C, about 80 Mrad/s (2.6 uA in weak inversion), some ten times under the pole
* at cv (gm(MV4) over about 0.1 pF of gates and RV): estimates; the bias bench's start-up and settling are runs
XMCC  vdd bv  vdd vdd sg13_lv_pmos w=10u l=8u
* MV3/MV3C copy MV1/MV1C (the resistor's current) into the NMOS diode MV6C/MV6, built as M1C/M1
XMV3  nv3 pv  vdd vdd sg13_lv_pmos w=4.3u l=1u
XMV3C d6  vpc nv3 vdd sg13_lv_pmos w=4u l=0.5u
XMV6C d6  vnc n6  vss sg13_lv_nmos w=4u l=1u
XMV6  n6  d6  vss vss sg13_lv_nmos w=4u l=1u
* ib_dco's Vgs part: 10 copies of MV6C/MV6, about 26 uA at tt
XMO4  ib_dco vnc no4 vss sg13_lv_nmos w=4u l=1u m=10
XMO4B no4  d6  vss vss sg13_lv_nmos w=4u l=1u m=10
* start-up of the Vgs loop (it also has a zero-current state): while cv is low, MS5's trickle raises y and MS7
* pulls pv down, so MV1-MV3 conduct; once cv is up, MS6 (at cv >= 0.13 V, several uA) holds y low. MS7 is weak
* (0.15 x 2 um): a 0.5 x 1 um pull held pv so low at ss, -40 C that MV4 starved and the loop stuck with the
* start-up on (cv 0.065 V, ib_dco 72 uA, run)
XMS5 y  enb vdd vdd sg13_lv_pmos w=0.15u l=20u
XMS6 y  cv  vss vss sg13_lv_nmos w=4u l=1u
XMS7 pv y vss vss sg13_lv_nmos w=0.15u l=2u
* enable: en low turns the loop off and holds its start-up off
XMD6 pv en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMD7 cv enb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMD8 y enb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMD9 d6 enb vss vss sg13_lv_nmos w=0.3u l=0.13u
XCW8 cv vss cparasitic c=3f
XCW9 bv vss cparasitic c=3f
.ends fiel_bias
