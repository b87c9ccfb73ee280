* fiel_buf (behavioural stand-in): ideal limiting level shifter from the ring's pair to the vdd rail.
* Same ports as spice/fiel_buf.spice; 20 ps output time constant, 1 pF on ck_out is the deck's.
.subckt fiel_buf vdd vdco vss inp inn ck_div ck_out
Bd nd vss V = v(vdd)*(0.5 + 0.5*tanh(20*(v(inp) - v(inn))))
Rd nd ck_div 1k
Cd ck_div vss 20f
Ro nd ck_out 20
.ends fiel_buf
