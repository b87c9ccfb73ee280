FIEL cosim smoke: fiel_loop in d_cosim (Icarus), 52 MHz clk_acc, a sign pattern, 2 us
* Not a sign-off bench: proves the d_cosim wrapper (benches/cosim/fiel_loop_cosim.sv) and its bridges.
* Run from the repository root after `make -f benches/cosim/cosim.mk cosim` (the .vvp path is relative to it).
* Preset by plusargs: band 5, integral word 16.0 (4096/256), acquisition gear (beta 32/64, alpha 2/64 a decision,
* so the code moves visibly), PRNG on.
.param vdd=1.2
Vdd vdd 0 {vdd}
* clk_acc 52 MHz (19.23 ns), 50 ps edges
Vck ck 0 pulse(0 {vdd} 5n 50p 50p 9.5654n 19.2308n)
* fb: the divider's output, 26 MHz, rising on the clk_acc rise at 5 ns (one TSPC delay, 50 ps, later) and falling on
* the next one
Vfb fb 0 pulse(0 {vdd} 5.05n 50p 50p 19.1808n 38.4616n)
* rst_n: low for the first 60 ns
Vrst rst 0 pwl(0 0 60n 0 60.05n {vdd})
* sign: one value a reference period (38.46 ns), changed 0.5 ns after fb's fall (as the PFD's retimer does):
* 1 (DCO fast: raise the fine word) for 0.1 .. 1.1 us, then 0 (lower it)
Vsign sign 0 pwl(0 0 101.65n 0 101.7n {vdd} 1101.65n {vdd} 1101.7n 0)
Ain [ck sign rst fb] [dck dsign drst dfb] bridge_in
Alogic [dck dsign drst dfb] [dc0 dc1 dc2 dc3 df0 df1 df2 df3 df4 df5 df6 df7 df8 df9 df10 df11 df12 df13 df14 df15 df16 df17 df18 df19 df20 df21 df22 df23 df24 df25 df26 df27 df28 df29 df30 df31 ddith] fiel_logic
Aout [dc0 dc1 dc2 dc3 df0 df1 df2 df3 df4 df5 df6 df7 df8 df9 df10 df11 df12 df13 df14 df15 df16 df17 df18 df19 df20 df21 df22 df23 df24 df25 df26 df27 df28 df29 df30 df31 ddith] [c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 dith] bridge_out
.model fiel_logic d_cosim simulation="ivlng"
+ sim_args=["build/cosim/fiel_loop.vvp" "+fiel_coarse=5" "+fiel_word=4096" "+fiel_gear=0" "+fiel_dither=1"]
.model bridge_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)
* fine units on (f0..f31 and dith) and the coarse code, as numbers
Bcode code 0 V = (v(f0)+v(f1)+v(f2)+v(f3)+v(f4)+v(f5)+v(f6)+v(f7)+v(f8)+v(f9)+v(f10)+v(f11)+v(f12)+v(f13)+v(f14)+v(f15)+v(f16)+v(f17)+v(f18)+v(f19)+v(f20)+v(f21)+v(f22)+v(f23)+v(f24)+v(f25)+v(f26)+v(f27)+v(f28)+v(f29)+v(f30)+v(f31)+v(dith))/{vdd}
Bband band 0 V = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3))/{vdd}
.tran 20p 2u 0 100p
.control
set num_threads=1
run
* mean fine units over windows of 126 clk_acc cycles would be exact; 1 us windows are enough to see the code move
meas tran code_start avg v(code) from=80n to=100n
meas tran code_mid avg v(code) from=1.05u to=1.1u
meas tran code_end avg v(code) from=1.95u to=2u
meas tran code_max max v(code) from=0.1u to=2u
meas tran band_end avg v(band) from=1.9u to=2u
* order of the bits: during reset the wrapper shows the preset rounded (16 units: f0..f15 on, f16..f31 off)
meas tran f15_reset avg v(f15) from=20n to=50n
meas tran f16_reset avg v(f16) from=20n to=50n
meas tran band_reset avg v(band) from=20n to=50n
let code_rise = code_mid - code_start
let code_fall = code_mid - code_end
print code_rise code_fall
.endc
.end
