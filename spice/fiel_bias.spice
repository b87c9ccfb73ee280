* fiel_bias: constant-gm beta multiplier on vdd, with start-up and enable; cascoded NMOS sink outputs.
* Core: M1 (diode) and M2 (8 x M1, K = 8) over R1 (rppd): gm(M1) is set by R1 and K alone, so a ring starved
* from ib_dco runs at a speed set by 1/(R1 C). Core current 5 uA a leg at tt; outputs ib_dco 50 uA (10 x M1),
* ib_ldo and ib_buf 5 uA (1 x M1).
* R3 (ib_dco shift <= 0.3 % for vdd 1.14 -> 1.20 V): every leg is cascoded on both sides (wide swing). The
* cascode gates come from resistor-biased replicas: vnc = vgs(M1C) + Ib R_NB and vpc = vdd - vsg(M5) - Ib R_PB
* (replicas at the cascodes' current density), so the bottom devices hold 0.12-0.2 V of vds and the PMOS mirror
* 0.15-0.27 V of vsd at every corner, and only the cascodes' drains move with vdd. Measured (benches/bias.sp)
* 0.12-0.15 % at the three corners.
* Outputs mirror M1 directly: M1's drain (n1) and each output device's drain sit at vnc - vgs(cascode) at equal
* current density, so the ratio holds without a reference leg. Compliance: from 0.3 V to vdco-0.2 V, ib_dco
* stays within -1.4 % .. +0.9 % of its value at 0.5 V at every corner (.dc of the ib_dco node).
* Sized from char/tables/gmid_nmos.csv and gmid_pmos.csv; rows cited as corner,l_um,vgs,vds. Operating points
* quoted as tt / ss_hot / ff_cold are from exploration runs (settled transient at the corner's vdd).
* The current follows the resistor's corner and temperature (rppd 260 Ohm/sq typ, 234 bcs, +170 ppm/K):
* ib_dco 50.0 / 61.3 / 44.4 uA at tt / ss_hot / ff_cold. Not trimmed.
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
* --- outputs: cascoded sinks, copies of M1C/M1 (10x, 1x, 1x) ---
* ib_dco: 50 uA; its node, set by the DCO's diode on vdco, stays in 0.3 V .. vdco-0.2 V
XMO1  ib_dco vnc no1 vss sg13_lv_nmos w=4u l=1u m=10
XMO1B no1    nd1 vss vss sg13_lv_nmos w=4u l=1u m=10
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
.ends fiel_bias
