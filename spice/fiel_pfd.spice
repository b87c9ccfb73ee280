* fiel_pfd: bang-bang phase-frequency detector of FIEL.
* A tri-state PFD front end (two resettable edge flops and a delayed reset) turns the two rising edges into the
* rising edges of up (ref) and dn (fb); the leading one stays high while the other input is missing, so the faster
* input wins every cycle of a frequency error. A sense-amplifier flip-flop arbiter, clocked by up OR dn, decides
* which of up and dn rose first and holds it in its SR latch (dec = 1: fb came first). A second sense-amplifier
* flip-flop retimes dec on ck_rt's falling edge: sign holds the decision for a reference period.
* The offset is mismatch only: both sides are drawn alike, and every gate that sees up and dn together (reset NAND,
* clock NOR) is split into two mirrored halves so that up and dn see equal loads; ref carries a dummy gate equal to
* ck_rt's inverter, since the top ties ck_rt to fb.
* SIZES: first cut, to be tied to char/tables (see the report).
.subckt fiel_pfd vdd vss ref fb ck_rt sign
Xffr vdd vss ref rst up fiel_pfd_ff
Xfff vdd vss fb  rst dn fiel_pfd_ff
* reset = up AND dn, delayed: NAND (mirrored halves) and three inverters
XMr1 rstb up vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMr2 rstb dn vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMr3 rstb up ra vss sg13_lv_nmos w=0.5u l=0.13u
XMr4 ra   dn vss vss sg13_lv_nmos w=0.5u l=0.13u
XMr5 rstb dn rb vss sg13_lv_nmos w=0.5u l=0.13u
XMr6 rb   up vss vss sg13_lv_nmos w=0.5u l=0.13u
XMd1 r1 rstb vdd vdd sg13_lv_pmos w=1u l=0.26u
XMd2 r1 rstb vss vss sg13_lv_nmos w=0.5u l=0.26u
XMd3 r2 r1 vdd vdd sg13_lv_pmos w=1u l=0.26u
XMd4 r2 r1 vss vss sg13_lv_nmos w=0.5u l=0.26u
XMd5 rst r2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMd6 rst r2 vss vss sg13_lv_nmos w=1u l=0.13u
XCr1 r1 vss cparasitic c=5f
XCr2 r2 vss cparasitic c=5f
* arbiter clock = up OR dn: NOR (mirrored halves of the PMOS stack) and an inverter
XMo1 clkb up oa vdd sg13_lv_pmos w=0.5u l=0.13u
XMo2 oa   dn vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMo3 clkb dn ob vdd sg13_lv_pmos w=0.5u l=0.13u
XMo4 ob   up vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMo5 clkb up vss vss sg13_lv_nmos w=0.5u l=0.13u
XMo6 clkb dn vss vss sg13_lv_nmos w=0.5u l=0.13u
XMo7 clka clkb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMo8 clka clkb vss vss sg13_lv_nmos w=1u l=0.13u
* arbiter inputs: up and dn four inverters late, so that the arbiter's clock (two gates from up/dn) has armed it
* before either input turns its pair device on: the inputs then race into an armed latch
Xdu1 vdd vss up  ua1 fiel_pfd_inv
Xdu2 vdd vss ua1 ua2 fiel_pfd_inv
Xdu3 vdd vss ua2 ua3 fiel_pfd_inv
Xdu4 vdd vss ua3 upa fiel_pfd_inv
Xdd1 vdd vss dn  da1 fiel_pfd_inv
Xdd2 vdd vss da1 da2 fiel_pfd_inv
Xdd3 vdd vss da2 da3 fiel_pfd_inv
Xdd4 vdd vss da3 dna fiel_pfd_inv
* arbiter: dn on the positive input, so dec = 1 when fb's edge came first
Xarb vdd vss clka dna upa dec decb fiel_pfd_saff
* retiming on ck_rt's falling edge
XMk1 ckr ck_rt vdd vdd sg13_lv_pmos w=1u l=0.13u
XMk2 ckr ck_rt vss vss sg13_lv_nmos w=0.5u l=0.13u
* dummy equal to the ck_rt inverter on ref (load balance in the top, where ck_rt = fb)
XMk3 ckd ref vdd vdd sg13_lv_pmos w=1u l=0.13u
XMk4 ckd ref vss vss sg13_lv_nmos w=0.5u l=0.13u
Xrt vdd vss ckr dec decb rq rqb fiel_pfd_saff
* output: sign = NOT rqb = rq; the same inverter on rq keeps the latch's two sides equally loaded
XMs1 sign rqb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMs2 sign rqb vss vss sg13_lv_nmos w=1u l=0.13u
XMs3 rqd  rq  vdd vdd sg13_lv_pmos w=2u l=0.13u
XMs4 rqd  rq  vss vss sg13_lv_nmos w=1u l=0.13u
* estimated wire loads, equal on the two sides
XCw1 up   vss cparasitic c=2f
XCw2 dn   vss cparasitic c=2f
XCw3 rst  vss cparasitic c=3f
XCw4 clka vss cparasitic c=2f
XCw5 dec  vss cparasitic c=2f
XCw6 decb vss cparasitic c=2f
XCw7 ckr  vss cparasitic c=2f
.ends fiel_pfd

* fiel_pfd_ff: resettable rising-edge flop, D = 1 (TSPC-like, staticised by weak keepers).
* x: armed (1) when ck is low and rst low; cleared by rst. y: falls on ck's rise when armed; q = NOT y.
.subckt fiel_pfd_ff vdd vss ck rst q
XM1 a   rst vdd vdd sg13_lv_pmos w=1u l=0.13u
XM2 x   ck  a   vdd sg13_lv_pmos w=1u l=0.13u
XM3 x   rst vss vss sg13_lv_nmos w=0.5u l=0.13u
XM4 y   x   vdd vdd sg13_lv_pmos w=1u l=0.13u
XM5 y   ck  m   vss sg13_lv_nmos w=1u l=0.13u
XM6 m   x   vss vss sg13_lv_nmos w=1u l=0.13u
XM7 q   y   vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XM8 q   y   vss vss sg13_lv_nmos w=0.75u l=0.13u
* keepers: hold x and y through the half period that ck leaves them floating
XM9  xb  x  vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM10 xb  x  vss vss sg13_lv_nmos w=0.15u l=0.13u
XM11 x   xb vdd vdd sg13_lv_pmos w=0.15u l=1u
XM12 x   xb vss vss sg13_lv_nmos w=0.15u l=1u
XM13 y   q  vdd vdd sg13_lv_pmos w=0.15u l=1u
XM14 y   q  vss vss sg13_lv_nmos w=0.15u l=1u
XCx x vss cparasitic c=1f
XCy y vss cparasitic c=1f
.ends fiel_pfd_ff

* fiel_pfd_saff: sense-amplifier flip-flop: StrongARM latch and NAND SR latch. q = 1 when inp won at clk's rise.
.subckt fiel_pfd_saff vdd vss clk inp inn q qb
XM1 on  clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM2 op  clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM3 on  op  vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM4 op  on  vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM5 on  op  dn  vss sg13_lv_nmos w=1u l=0.13u
XM6 op  on  dp  vss sg13_lv_nmos w=1u l=0.13u
XM7 dn  inp tail vss sg13_lv_nmos w=1u l=0.13u
XM8 dp  inn tail vss sg13_lv_nmos w=1u l=0.13u
XM9 dn  clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM10 dp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM11 tail clk vss vss sg13_lv_nmos w=2u l=0.13u
* inverters between the StrongARM nodes and the latch: both sit at the same state (on, op precharged high) when the
* decision starts, so the latch's state never loads one side more than the other (no hysteresis from the last cycle)
XM12 sn  on  vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM13 sn  on  vss vss sg13_lv_nmos w=0.5u l=0.13u
XM14 sp  op  vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM15 sp  op  vss vss sg13_lv_nmos w=0.5u l=0.13u
* SR latch of two NOR2: sn high clears qb (q = 1), sp high clears q
XM16 q1  qb  vdd vdd sg13_lv_pmos w=1u l=0.13u
XM17 q   sp  q1  vdd sg13_lv_pmos w=1u l=0.13u
XM18 q   sp  vss vss sg13_lv_nmos w=0.5u l=0.13u
XM19 q   qb  vss vss sg13_lv_nmos w=0.5u l=0.13u
XM20 q2  q   vdd vdd sg13_lv_pmos w=1u l=0.13u
XM21 qb  sn  q2  vdd sg13_lv_pmos w=1u l=0.13u
XM22 qb  sn  vss vss sg13_lv_nmos w=0.5u l=0.13u
XM23 qb  q   vss vss sg13_lv_nmos w=0.5u l=0.13u
XCn on vss cparasitic c=1f
XCp op vss cparasitic c=1f
.ends fiel_pfd_saff

* fiel_pfd_inv: delay inverter of the arbiter's inputs
.subckt fiel_pfd_inv vdd vss a y
XM1 y a vdd vdd sg13_lv_pmos w=2u l=0.13u
XM2 y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends fiel_pfd_inv
