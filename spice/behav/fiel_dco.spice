* fiel_dco (behavioural stand-in): ring DCO as an ideal phase integrator.
* Same ports as spice/fiel_dco.spice. Period grows linearly with the switched capacitance, as a ring's does:
*   T = T0 * (1 + kc * c + ku * n),  n = fine units on (f0..f31 + dith), c = coarse code (c0 LSB)
* Defaults: f_hi(0) = 520 MHz, fine step 0.25 %, coarse step 0.6 fine range (the DCO's first-cut targets).
* ibias: a 10 kOhm load to vdco stands for the diode PMOS; the frequency ignores it.
.subckt fiel_dco vdco vss ibias byp c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 dith outp outn
+ params: f0_hz=520e6 ku=0.0025 kc=0.048 vlogic=1.2
Rib vdco ibias 10k
* fine units on, from the 1.2 V control levels (each 0 or 1)
Bn n vss V = (v(f0)+v(f1)+v(f2)+v(f3)+v(f4)+v(f5)+v(f6)+v(f7)+v(f8)+v(f9)+v(f10)+v(f11)+v(f12)+v(f13)
+ +v(f14)+v(f15)+v(f16)+v(f17)+v(f18)+v(f19)+v(f20)+v(f21)+v(f22)+v(f23)+v(f24)+v(f25)+v(f26)+v(f27)
+ +v(f28)+v(f29)+v(f30)+v(f31)+v(dith))/{vlogic}
Bc c vss V = (v(c0)+2*v(c1)+4*v(c2)+8*v(c3))/{vlogic}
* phase in cycles: C = 1 F integrates the frequency
* the integration starts after the operating point (time = 0 there), so the phase starts at 0
Bph vss ph I = time > 0 ? {f0_hz}/(1 + {kc}*v(c) + {ku}*v(n)) : 0
Rph ph vss 1e15
Cph ph vss 1 ic=0
* 100 Ohm outputs: a deck's initial condition on outp/outn (the transistor ring's kick) is then consistent
Bp op vss V = v(vdco)*(0.5 + 0.5*tanh(8*sin(6.283185307*v(ph))))
Bm om vss V = v(vdco)*(0.5 - 0.5*tanh(8*sin(6.283185307*v(ph))))
Rp op outp 100
Rm om outn 100
.ends fiel_dco
