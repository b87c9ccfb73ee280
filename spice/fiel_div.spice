* fiel_div: multi-modulus divider, Vaucher chain of four TSPC 2/3 cells, N = 16 + 8 p3 + 4 p2 + 2 p1 + p0.
* ck_cnt = 1st cell's output (about fdco/2), ck_acc = 3rd cell's output, fb = 4th cell's output; each port
* through its own output inverter from the cell's inverted output node, so the port loads (about 10 fF each:
* PFD, the logic's bridges, the counter) stay off the chain. All cells clock on rising edges, so fb rises and
* falls on ck_acc rising edges (one clock-to-output delay after them).
* Each cell is two TSPC flip-flops, A (the output) and M (modout), with the logic in their first stages:
*   A+ = not(A or (M and p)),  M+ = A and modin.
* A is high for one input period per output period; M is high for the input period after A when modin is
* high; with p = 1, M holds A low for one more input period (divide by 3 once per output period of the next
* cell). The state (A, M) has no dead state: from any state A is high within three input periods, so the
* divider needs no reset and divides right after a few output periods from any start.

* fiel_div23: TSPC divide-by-2/3 cell of the Vaucher chain.
* ab is the output's inverted node (the port inverters hang on it). Devices l=0.13u throughout: the chain
* has a wide margin at 600 MHz (ss_hot half period 833 ps against about 3 gate delays of 40-90 ps,
* char/tables/inv_delay.csv ss_hot,1.14,0.13,0.5,1,5: 63 ps), so widths stay near minimum for power; with these
* sizes the chain divides right from 100 MHz to 1.5 GHz at ss_hot, 40 uW at 468 MHz tt, ckin load 12 fF.
.subckt fiel_div23 vdd vss ckin modin p ckout modout ab
* pb: static inverse of the program bit, minimum size (it never switches in operation)
XMI1 pb p vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMI2 pb p vss vss sg13_lv_nmos w=0.15u l=0.13u
* --- flip-flop A: D = not(A or (M and p)); first stage computes na = A or (M and p) = not(ab and (mb or pb))
XA1 xa1 ab vdd vdd sg13_lv_pmos w=1.0u l=0.13u    ; 1u: the clocked p-latch must settle within the low phase
XA2 xa2 mb vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XA3 xa1 pb xa2 vdd sg13_lv_pmos w=1.0u l=0.13u
XA4 na ckin xa1 vdd sg13_lv_pmos w=1.0u l=0.13u  ; clocked pull-up next to the output: least charge sharing
XA5 na ab ya vss sg13_lv_nmos w=0.5u l=0.13u      ; 0.5u: half the PMOS, pull-down of a 2-stack
XA6 ya mb vss vss sg13_lv_nmos w=0.5u l=0.13u
XA7 ya pb vss vss sg13_lv_nmos w=0.5u l=0.13u
* second stage (precharged on ckin low): its discharge must beat the third stage's, so its NMOS are 2x
XA8 sa ckin vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XA9 sa na za vss sg13_lv_nmos w=1.0u l=0.13u
XA10 za ckin vss vss sg13_lv_nmos w=1.0u l=0.13u
* third stage (n-latch): ab = not D after the rising edge; its NMOS stack half of the second stage's so
* the dip of ab while sa discharges stays shallow
XA11 ab sa vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XA12 ab ckin wa vss sg13_lv_nmos w=0.5u l=0.13u
XA13 wa sa vss vss sg13_lv_nmos w=0.5u l=0.13u
* output inverter: drives the next cell's clock (about 8 fF) and this cell's M stage
XA14 ckout ab vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XA15 ckout ab vss vss sg13_lv_nmos w=0.5u l=0.13u
* --- flip-flop M: D = A and modin; first stage computes nm = not(A and modin)
XB1 xb ckout vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XB2 xb modin vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XB3 nm ckin xb vdd sg13_lv_pmos w=1.0u l=0.13u
XB4 nm ckout yb vss sg13_lv_nmos w=0.5u l=0.13u
XB5 yb modin vss vss sg13_lv_nmos w=0.5u l=0.13u
XB6 sb ckin vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XB7 sb nm zb vss sg13_lv_nmos w=1.0u l=0.13u
XB8 zb ckin vss vss sg13_lv_nmos w=1.0u l=0.13u
XB9 mb sb vdd vdd sg13_lv_pmos w=1.0u l=0.13u
XB10 mb ckin wb vss sg13_lv_nmos w=0.5u l=0.13u
XB11 wb sb vss vss sg13_lv_nmos w=0.5u l=0.13u
* modout inverter: drives the previous cell's M stage (about 2 fF)
XB12 modout mb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XB13 modout mb vss vss sg13_lv_nmos w=0.3u l=0.13u
* estimated wire loads
XCW1 ab vss cparasitic c=1f
XCW2 mb vss cparasitic c=1f
XCW3 ckout vss cparasitic c=2f
XCW4 modout vss cparasitic c=1f
.ends fiel_div23

.subckt fiel_div vdd vss ckin p0 p1 p2 p3 fb ck_acc ck_cnt
* chain: cell 1 (p0, fastest) .. cell 4 (p3, modin tied high)
XC1 vdd vss ckin m2 p0 o1 m1 o1b fiel_div23
XC2 vdd vss o1   m3 p1 o2 m2 o2b fiel_div23
XC3 vdd vss o2   m4 p2 o3 m3 o3b fiel_div23
XC4 vdd vss o3   vdd p3 o4 m4 o4b fiel_div23
* port inverters wn 1u / wp 2u: 10 fF in 43 ps, 65 ps edges (char/tables/inv_delay.csv tt,1.2,0.13,1,2,10);
* they add 4.5 fF to the ab node of cells 1, 3 and 4 (the chain margin above covers it)
XO1 ck_cnt o1b vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XO2 ck_cnt o1b vss vss sg13_lv_nmos w=1.0u l=0.13u
XO3 ck_acc o3b vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XO4 ck_acc o3b vss vss sg13_lv_nmos w=1.0u l=0.13u
XO5 fb o4b vdd vdd sg13_lv_pmos w=2.0u l=0.13u
XO6 fb o4b vss vss sg13_lv_nmos w=1.0u l=0.13u
* estimated wire loads of the ports inside the block
XCW1 ck_cnt vss cparasitic c=2f
XCW2 ck_acc vss cparasitic c=2f
XCW3 fb vss cparasitic c=2f
XCW4 ckin vss cparasitic c=2f
.ends fiel_div
