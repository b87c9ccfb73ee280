* fiel_div (behavioural stand-in): divide by N with the Vaucher chain's three taps.
* Same ports as spice/fiel_div.spice; N is a parameter here (the p pins are not read).
* ck_cnt = ckin / 2, ck_acc = ckin / (N/2) (the third cell: two edges a feedback period), fb = ck_acc / 2.
.subckt fiel_div vdd vss ckin p0 p1 p2 p3 fb ck_acc ck_cnt params: n=18 vlogic=1.2
Ain [ckin] [dck] div_adc
Acnt dck dcnt div_by2
Aacc dck dacc div_byhalfn
Afb dacc dfb div_by2
Aout [dfb dacc dcnt] [fb ck_acc ck_cnt] div_dac
.model div_adc adc_bridge (in_low={vlogic/2} in_high={vlogic/2} rise_delay=1e-12 fall_delay=1e-12)
.model div_dac dac_bridge (out_low=0 out_high={vlogic} t_rise=50p t_fall=50p)
.model div_by2 d_fdiv (div_factor=2 high_cycles=1 i_count=0 rise_delay=50p fall_delay=50p)
.model div_byhalfn d_fdiv (div_factor={n/2} high_cycles={floor(n/4)} i_count=0 rise_delay=50p fall_delay=50p)
.ends fiel_div
