* fiel_bias (behavioural stand-in): ideal current sinks, gated by en.
* Same ports as spice/fiel_bias.spice: ib_dco 50 uA, ib_ldo 5 uA, ib_buf 5 uA, drawn from the loads.
.subckt fiel_bias vdd vss vdco en ib_dco ib_ldo ib_buf params: vlogic=1.2
Gdco ib_dco vss cur='50u*(v(en) > {vlogic/2} ? 1 : 0)*min(1, v(ib_dco)/0.1)'
Gldo ib_ldo vss cur='5u*(v(en) > {vlogic/2} ? 1 : 0)*min(1, v(ib_ldo)/0.1)'
Gbuf ib_buf vss cur='5u*(v(en) > {vlogic/2} ? 1 : 0)*min(1, v(ib_buf)/0.1)'
.ends fiel_bias
