* fiel_pfd: bang-bang phase-frequency detector of FIEL.
* A tri-state front end (two resettable edge flops, reset = up AND dn, delayed) turns ref's and fb's rising edges
* into up and dn; a missing edge (frequency error) leaves the first one high through the next cycle, so the faster
* input wins. A sense-amplifier flip-flop arbiter, armed whenever the reset is low, takes up and dn straight on its
* input pair, decides which rose first and holds it in its SR latch (dec = 1: fb first). A second sense-amplifier
* flip-flop retimes dec on ck_rt's falling edge: sign holds the decision for a reference period.
* Offset is mismatch only: the two sides are drawn alike, the reset NAND is split into two mirrored halves (up and
* dn see equal loads), ref carries a dummy gate equal to ck_rt's inverter (the top ties ck_rt to fb), and inverters
* between the arbiter's StrongARM nodes and its latch keep the last decision from loading one side.
* Sizes: char/tables/inv_delay.csv and gmid_*.csv rows cited as corner,vsup|l,...; kit mismatch (mos_tt_mismatch):
* sigma(Vth) = 3.9 mV um / sqrt(W L) NMOS, 2.2 PMOS; sigma(L) = 2 nm absolute.
.subckt fiel_pfd vdd vss ref fb ck_rt sign
Xffr vdd vss ref rst up fiel_pfd_ff
Xfff vdd vss fb  rst dn fiel_pfd_ff
* reset NAND, two mirrored series stacks: drives one 1.5u inverter in ~30 ps (inv_delay tt,1.2,0.13,0.5,1,0)
XMr1 rstb up vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMr2 rstb dn vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMr3 rstb up ra vss sg13_lv_nmos w=0.5u l=0.13u
XMr4 ra   dn vss vss sg13_lv_nmos w=0.5u l=0.13u
XMr5 rstb dn rb vss sg13_lv_nmos w=0.5u l=0.13u
XMr6 rb   up vss vss sg13_lv_nmos w=0.5u l=0.13u
* reset delay: the arbiter stays armed from the later edge until the reset's three long-L inverters and arm's
* inverter have switched. At l = 0.26u (60-90 ps each, inv_delay tt,1.2,0.26,0.5,1,0..5) the window was about
* 0.45 ns at tt, where 1 ps resolves in 0.42 ns, and at ss, -40 C, 1.14 V 1 ps did not resolve at all (the latch
* kept the last decision: pfd bench, nominal, --corner ss_hot --at temp=-40). l = 0.4u (estimated delay about
* (0.4/0.26)^2 of those, since the gate load and 1/current both grow with L; the window itself not measured) keeps
* it armed longer: 1 ps resolves in 0.73 ns at ss, -40 C and 0.43 ns at tt (pfd bench, nominal), and the reset is
* still short against the 19 ns half period; the detector's power at tt went from 8.5 to 9.4 uW
XMd1 r1 rstb vdd vdd sg13_lv_pmos w=1u l=0.4u
XMd2 r1 rstb vss vss sg13_lv_nmos w=0.5u l=0.4u
XMd3 r2 r1 vdd vdd sg13_lv_pmos w=1u l=0.4u
XMd4 r2 r1 vss vss sg13_lv_nmos w=0.5u l=0.4u
XMd5 r3 r2 vdd vdd sg13_lv_pmos w=1u l=0.4u
XMd6 r3 r2 vss vss sg13_lv_nmos w=0.5u l=0.4u
* arm = NOT rst: drives the arbiter's clock (tail 2u, precharge 1.6u: ~6 fF) and the rst inverter
XMd7 arm r3 vdd vdd sg13_lv_pmos w=2u l=0.26u
XMd8 arm r3 vss vss sg13_lv_nmos w=1u l=0.26u
* rst: both flops' reset gates and wire (~8 fF) in ~40 ps (inv_delay tt,1.2,0.13,1,2,5 34 ps, 10 fF 43 ps)
XMd9 rst arm vdd vdd sg13_lv_pmos w=2u l=0.13u
XMd10 rst arm vss vss sg13_lv_nmos w=1u l=0.13u
* arbiter: armed (tail on, precharge off) while arm is high, so up and dn race straight into it; arm precharges
* it one inverter before rst clears the flops. dn on the positive input: dec = 1 when fb came first.
Xarb vdd vss arm dn up dec decb fiel_pfd_saff
* retiming on ck_rt's falling edge (ckr rises); 1u/0.5u drives the retiming flop's clock (~6 fF) in ~35 ps
XMk1 ckr ck_rt vdd vdd sg13_lv_pmos w=1u l=0.13u
XMk2 ckr ck_rt vss vss sg13_lv_nmos w=0.5u l=0.13u
* dummy equal to the ck_rt inverter, on ref: ref and fb see the same load in the top, where ck_rt = fb
XMk3 ckd ref vdd vdd sg13_lv_pmos w=1u l=0.13u
XMk4 ckd ref vss vss sg13_lv_nmos w=0.5u l=0.13u
Xrt vdd vss ckr dec decb rq rqb fiel_pfd_saff
* output: sign = NOT rqb; 2u/1u drives the logic's input and its wire (~5 fF) in ~35 ps (inv_delay
* tt,1.2,0.13,1,2,5); the same inverter on rq keeps the retiming latch's two sides equally loaded
XMs1 sign rqb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMs2 sign rqb vss vss sg13_lv_nmos w=1u l=0.13u
XMs3 rqd  rq  vdd vdd sg13_lv_pmos w=2u l=0.13u
XMs4 rqd  rq  vss vss sg13_lv_nmos w=1u l=0.13u
* estimated wire loads (block about 25 x 15 um), equal on the two sides
XCw1 up   vss cparasitic c=2f
XCw2 dn   vss cparasitic c=2f
XCw3 rst  vss cparasitic c=3f
XCw4 arm  vss cparasitic c=2f
XCw5 dec  vss cparasitic c=2f
XCw6 decb vss cparasitic c=2f
XCw7 ckr  vss cparasitic c=2f
.ends fiel_pfd

* fiel_pfd_ff: resettable rising-edge flop, D = 1 (TSPC-like, held by weak keepers).
* x: armed (1) when ck and rst are low, cleared by rst. y: falls on ck's rise when armed; q = NOT y.
.subckt fiel_pfd_ff vdd vss ck rst q
* x stage: recharges x in the 19 ns low half period; not on the timing path
XM1 a   rst vdd vdd sg13_lv_pmos w=1u l=0.13u
XM2 x   ck  a   vdd sg13_lv_pmos w=1u l=0.13u
XM3 x   rst vss vss sg13_lv_nmos w=0.5u l=0.13u
* y stage: XM5's threshold mismatch over the input's slope (80 ps edges: 12 mV/ps) is the flop's offset:
* 3u x 0.13u gives 6.2 mV, 0.5 ps (1u gave 0.9 ps); XM6 equal, so the stack pulls y (~5 fF) down in ~15 ps
* at 336 uA/um (gmid_nmos tt,0.13,1.2,0.5)
XM4 y   x   vdd vdd sg13_lv_pmos w=1u l=0.13u
XM5 y   ck  m   vss sg13_lv_nmos w=3u l=0.13u
XM6 m   x   vss vss sg13_lv_nmos w=3u l=0.13u
* q drives the arbiter's input, the reset NAND and wire (~6 fF) in ~34 ps (inv_delay tt,1.2,0.13,1,2,5)
XM7 q   y   vdd vdd sg13_lv_pmos w=2u l=0.13u
XM8 q   y   vss vss sg13_lv_nmos w=1u l=0.13u
* keepers, 0.15u/1u: about 1/20 of the drivers they yield to; they hold x and y through the half period that
* ck leaves them floating (a held up/dn spans a whole period under a frequency error)
XM9  xb  x  vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM10 xb  x  vss vss sg13_lv_nmos w=0.15u l=0.13u
XM11 x   xb vdd vdd sg13_lv_pmos w=0.15u l=1u
XM12 x   xb vss vss sg13_lv_nmos w=0.15u l=1u
XM13 y   q  vdd vdd sg13_lv_pmos w=0.15u l=1u
XM14 y   q  vss vss sg13_lv_nmos w=0.15u l=1u
XCx x vss cparasitic c=1f
XCy y vss cparasitic c=1f
.ends fiel_pfd_ff

* fiel_pfd_saff: sense-amplifier flip-flop: StrongARM latch, inverters, NOR SR latch. q = 1 when inp won while
* clk was high; clk low precharges on/op and the latch holds.
.subckt fiel_pfd_saff vdd vss clk inp inn q qb
* precharge 0.5u: on/op (~4 fF) back to vdd within the reset (~0.4 ns) with margin
XM1 on  clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM2 op  clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* cross-coupled pair: NMOS 1u as the input devices, PMOS half (PMOS/NMOS current 0.48 at 1.2 V, gmid_pmos and
* gmid_nmos tt,0.13,1.2,0.5), so the regeneration is set by the NMOS pair
XM3 on  op  vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM4 op  on  vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM5 on  op  dn  vss sg13_lv_nmos w=1u l=0.13u
XM6 op  on  dp  vss sg13_lv_nmos w=1u l=0.13u
* input pair 1u: sigma(Vth) 10.8 mV over up/dn's slope (1.2 V in ~35 ps: 35 mV/ps) is 0.3 ps
XM7 dn  inp tail vss sg13_lv_nmos w=1u l=0.13u
XM8 dp  inn tail vss sg13_lv_nmos w=1u l=0.13u
XM9 dn  clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM10 dp clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* tail 2u: twice one input device, so it never limits the winning side
XM11 tail clk vss vss sg13_lv_nmos w=2u l=0.13u
* inverters between the StrongARM nodes and the latch, switching low (NMOS 0.5u against PMOS 0.3u) so that the
* loser's common-mode dip does not set them; both sit in the same state when a decision starts, so the latch's
* state never loads one side more than the other (no memory of the last cycle)
XM12 sn  on  vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM13 sn  on  vss vss sg13_lv_nmos w=0.5u l=0.13u
XM14 sp  op  vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM15 sp  op  vss vss sg13_lv_nmos w=0.5u l=0.13u
* SR latch of two NOR2 (series PMOS 1u, NMOS 0.5u): sn high clears qb (q = 1), sp high clears q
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
