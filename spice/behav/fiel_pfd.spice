* fiel_pfd (behavioural stand-in): bang-bang detector with an ideal flip-flop and a retiming flop.
* Same ports as spice/fiel_pfd.spice. sign = fb sampled on ref's rising edge (1: fb came first), retimed on ck_rt's
* falling edge. Not frequency-monotonic: it serves a loop that starts locked. Delays 50 ps, explicit (XSPICE's
* default is 1 ns).
.subckt fiel_pfd vdd vss ref fb ck_rt sign params: vlogic=1.2
Ain [ref fb ck_rt] [dref dfb dckrt] pfd_adc
Adec dfb dref zero zero dec decb pfd_dff
Art dec dckrt_n zero zero drt drtb pfd_dff
Ainv dckrt dckrt_n pfd_inv
Aout [drt] [sign] pfd_dac
.model pfd_adc adc_bridge (in_low={vlogic/2} in_high={vlogic/2} rise_delay=1e-12 fall_delay=1e-12)
.model pfd_dac dac_bridge (out_low=0 out_high={vlogic} t_rise=50p t_fall=50p)
.model pfd_dff d_dff (clk_delay=50p set_delay=50p reset_delay=50p ic=0 rise_delay=50p fall_delay=50p)
.model pfd_inv d_inverter (rise_delay=10p fall_delay=10p)
Azero zero pfd_zero
.model pfd_zero d_pulldown
.ends fiel_pfd
