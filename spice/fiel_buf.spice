* fiel_buf: output buffer, the DCO's 0..vdco pseudo-differential swing to 1.2 V rail to rail.
* inp/inn each see one small vdco inverter (equal loads, about 3 fF each: the ring stays balanced). A weak
* cross-coupled pair after each of the two first stages aligns the two phases, so that a trip point away from
* the input's midpoint moves both edges alike and leaves the duty cycle at 50 %. ck_out (1 pF) and ck_div
* (the divider's ckin) both rise with inp.
* Sized from char/tables/gmid_nmos.csv, gmid_pmos.csv and inv_delay.csv (rows cited beside the devices), and
* from a quick sweep (l=0.13u, |Vgs|=|Vds|=vdd): NMOS 0.40/0.25/0.59 mA/um, PMOS 0.21/0.14/0.33 mA/um at
* tt/ss_hot/ff_cold, gate 1.5 fF/um. A vdd PMOS whose gate sits at vdco has |Vgs| = 0.2 V: 0.004 uA/um at tt,
* 0.012 at ss_hot (gmid_pmos.csv rows tt/ss_hot,0.13,0.2,0.5), so a vdd stage fed from 0..vdco draws no crowbar.
.subckt fiel_buf vdd vdco vss inp inn ck_div ck_out
* stage 1, on vdco: isolates the ring from the vdd stages' Miller kick; wp = 2 wn balances its edges
* (PMOS/NMOS current 0.53); 0.5u/1u keeps the ring's load near 3 fF a node (2.8-3.1 fF measured, Miller
* included); it drives stage 2 plus keepers (~6 fF) in 95 ps (inv_delay.csv ss_hot,0.95,0.13,0.5,1,5).
XM1 xn inp vdco vdco sg13_lv_pmos w=1.0u l=0.13u
XM2 xn inp vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XM3 xp inn vdco vdco sg13_lv_pmos w=1.0u l=0.13u
XM4 xp inn vss  vss  sg13_lv_nmos w=0.5u l=0.13u
* stage 1 keepers: a third of stage 1, enough to pull the two phases together, weak enough not to slow them
XM5 xn xp vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XM6 xn xp vss  vss  sg13_lv_nmos w=0.15u l=0.13u
XM7 xp xn vdco vdco sg13_lv_pmos w=0.3u l=0.13u
XM8 xp xn vss  vss  sg13_lv_nmos w=0.15u l=0.13u
* stage 2, on vdd, level shift: its NMOS sees only vdco (0.95 V at ss_hot) against the PMOS's full vdd,
* so wn = 1.5u against wp = 2u balances pull-down and pull-up: NMOS 127 uA/um at vgs 0.95 (gmid_nmos.csv
* ss_hot,0.13,0.95,0.5) against PMOS 125 uA/um at 1.2 (gmid_pmos.csv ss_hot,0.13,1.2,0.5)
XM9  yp xn vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XM10 yp xn vss vss sg13_lv_nmos w=1.5u l=0.13u
XM11 yn xp vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XM12 yn xp vss vss sg13_lv_nmos w=1.5u l=0.13u
* stage 2 keepers on vdd: a quarter of stage 2; they also hold yp/yn if the input swing falls short of vdco
XM13 yp yn vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM14 yp yn vss vss sg13_lv_nmos w=0.3u l=0.13u
XM15 yn yp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM16 yn yp vss vss sg13_lv_nmos w=0.3u l=0.13u
* ck_out: yp -> a -> ck_out. The final inverter: 1 pF in about 250 ps 10-90 at tt needs wn = 16u
* (0.40 mA/um x 16u = 6.4 mA; 247 uA/um at vds 0.5, gmid_nmos.csv ss_hot,0.13,1.2,0.5); wp = 28u for equal
* edges (PMOS/NMOS current 0.53, less a margin for power: 0.83 mW of the 1.2 mW budget at tt)
XM17 a yp vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=2  ; 66 fF of final gate at fan-out 7
XM18 a yp vss vss sg13_lv_nmos w=3.0u l=0.13u ng=1
XM19 ck_out a vdd vdd sg13_lv_pmos w=28u l=0.13u ng=8
XM20 ck_out a vss vss sg13_lv_nmos w=16u l=0.13u ng=4
* ck_div: yn -> ck_div, one inverter the size of a's (the two stage-2 outputs carry equal loads, 13.5 fF);
* drives the divider's ckin, 10-20 fF, with 30-40 ps edges
XM21 ck_div yn vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=2
XM22 ck_div yn vss vss sg13_lv_nmos w=3.0u l=0.13u ng=1
* estimated wire loads
XCW1 xn vss cparasitic c=1f
XCW2 xp vss cparasitic c=1f
XCW3 yp vss cparasitic c=1f
XCW4 yn vss cparasitic c=1f
XCW5 a vss cparasitic c=3f
XCW6 ck_div vss cparasitic c=3f
XCW7 ck_out vss cparasitic c=5f
.ends fiel_buf
