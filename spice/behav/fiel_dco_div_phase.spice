* fiel_dco_div_phase (behavioural, the loop bench's settling run): the DCO and the divider in the phase domain.
* The DCO is its phase, in cycles: phi = fn t + dphi, where dphi integrates f(n) - fn, so the node carries the few
* cycles of deviation from the nominal frequency and the simulator's tolerances act on them, never on the
* thousands of cycles of phi. No 468 MHz waveform is drawn: the time step follows the detector's edges alone.
*   f(n) = 1 / (ta + tb n + tc n^2),  n = fine units on (f0..f31 + dith, each 0 or 1)
* ta, tb, tc: the period of the preset band against n, fitted by the loop bench to its own transistor runs at this
* corner (fiel/bench.py); the coarse code is held by the preset and is not read here.
* Divider (N = ndiv): ck_acc has two rising edges a feedback period, at phi/N = k and k + 1/2 (the third cell);
* fb rises at phi/N = k and falls at k + 1/2, tdiv later, as the Vaucher chain gives them (its cells' clock to
* output is 40-90 ps; the loop bench sets 1 ns, which keeps the logic's clock event off the detector's edges). Each is a smooth square wave between 0 and vlogic with 10-90 % edges of about 100 ps (gentle
* enough for the simulator's step control); the deck drives the detector through kit inverters, which give the
* real edges. ck_cnt (the band search's count) is not modelled.
.subckt fiel_dco_div_phase vdd vss f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20
+ f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 dith fb ck_acc dphi
+ params: fn=468e6 ta=2.1e-9 tb=4.5e-12 tc=0 ndiv=18 tdiv=60p vlogic=1.2
Bn n vss V = (v(f0)+v(f1)+v(f2)+v(f3)+v(f4)+v(f5)+v(f6)+v(f7)+v(f8)+v(f9)+v(f10)+v(f11)+v(f12)+v(f13)
+ +v(f14)+v(f15)+v(f16)+v(f17)+v(f18)+v(f19)+v(f20)+v(f21)+v(f22)+v(f23)+v(f24)+v(f25)+v(f26)+v(f27)
+ +v(f28)+v(f29)+v(f30)+v(f31)+v(dith))/{vlogic}
* d(dphi)/dt = f(n) - fn on C = 1 F; zero before the transient starts, so that dphi(0) = 0
Bdp vss dphi I = time > 0 ? 1/({ta} + {tb}*v(n) + {tc}*v(n)*v(n)) - {fn} : 0
Cdp dphi vss 1 ic=0
Rdp dphi vss 1e15
* 10-90 % edge = 2.2 / (2 pi f A): A = 20 at 52 MHz (ck_acc), 40 at 26 MHz (fb): about 340 ps each
Bacc ck_acc vss V = {vlogic}*(0.5 + 0.5*tanh(20*sin(6.283185307*2*({fn}*time + v(dphi))/{ndiv})))
Bfb fb vss V = {vlogic}*(0.5 + 0.5*tanh(40*sin(6.283185307*(({fn}*time + v(dphi))/{ndiv} - {tdiv}*{fn}/{ndiv}))))
.ends fiel_dco_div_phase
