# FIEL logic (fiel_ctrl): three clocks at the fastest they run on the chip, the crossings as fiel_sync makes them,
# the ports' budgets, and a 5 % derate. Read by the flow (flow/config.mk) and by the flow bench's timing
# sessions (fiel/flow_bench.py), one library corner at a time.
current_design fiel_ctrl

# ---- clocks ----------------------------------------------------------------------------------------------------
# The DCO's highest frequency at any corner: the drawn core's f_max at ff_cold, 601.19 MHz (core_range_high of the
# drawn core's configuration, CI run of commit f10c906). ck_cnt is the divider's first cell (a rise every two DCO
# cycles at the least), clk_acc its third (a rise every eight at N = 16), both at that frequency's ceiling.
# clk_acc's high and low halves are each four DCO cycles at the least: the default 50 % waveform is its shortest
# half, where the negedge flops of fiel_pi sample sign and fb.
set f_dco_max_mhz 601.19
set t_cnt [expr {2000.0 / $f_dco_max_mhz}]        ;# 3.327 ns, 300.6 MHz
set t_acc [expr {8000.0 / $f_dco_max_mhz}]        ;# 13.307 ns, 75.15 MHz
set t_ref [expr {1000.0 / 26.0}]                  ;# 38.462 ns, the 26 MHz reference
create_clock -name ck_cnt  -period $t_cnt [get_ports ck_cnt]
create_clock -name clk_acc -period $t_acc [get_ports clk_acc]
create_clock -name clk_ref -period $t_ref [get_ports clk_ref]
# the DCO's jitter (about 15 ps rms integrated) and the reference's, with room: 50 ps on every edge
set_clock_uncertainty 0.05 [all_clocks]

# ---- crossings -------------------------------------------------------------------------------------------------
# Every path between two clocks ends in a fiel_sync (rtl/fiel_sync.sv): a two-flop synchroniser's first stage (req,
# or a one-bit level: the loop's tick into clk_ref, gate into ck_cnt), or a qualified load's data, which the source
# holds at least two destination periods before the destination takes it (stat and the count into clk_ref, cfg and
# the preset into clk_acc). None is a synchronous path, so none has a hold check; each keeps a bound of one period of
# the faster clock from the launching flop's clock pin (no clock latency counted), so that a crossing's wire never
# eats into the periods that the synchroniser and the qualified load count on. No path joins ck_cnt and clk_acc.
foreach {a b bound} [list clk_ref clk_acc $t_acc  clk_acc clk_ref $t_acc  clk_ref ck_cnt $t_cnt  ck_cnt clk_ref $t_cnt] {
  set_max_delay -ignore_clock_latency -from [get_clocks $a] -to [get_clocks $b] $bound
  set_false_path -hold -from [get_clocks $a] -to [get_clocks $b]
}

# ---- inputs ----------------------------------------------------------------------------------------------------
# Every input comes from another block of the chip: a buffer of the kit's drive 4 at the least.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# fb and sign launch from clk_acc's rising edge in the divider and the detector, and fiel_pi samples both on
# clk_acc's FALLING edge (design review R23), half a period from their launch on either side:
#   fb:   the divider's TSPC cell, 40-90 ps after clk_acc's rise (clock to output);
#   sign: the detector's retiming flop on fb's fall, about 100 ps after it: 140-190 ps after clk_acc's rise,
#         and 50 ps more for the wire from the detector at the latest.
set_input_delay -clock clk_acc -max 0.09 [get_ports fb]
set_input_delay -clock clk_acc -min 0.04 [get_ports fb]
set_input_delay -clock clk_acc -max 0.24 [get_ports sign]
set_input_delay -clock clk_acc -min 0.14 [get_ports sign]

# The register bus comes from the chip's register master in the clk_ref domain: half the period for its flop and
# the wires across the chip at the latest; at the earliest right at the edge (its clock may arrive no later than
# this block's, and its clock to output is counted as nothing), so hold is met inside this block.
set bus_in [get_ports {reg_addr[*] reg_wr reg_wdata[*]}]
set_input_delay -clock clk_ref -max [expr {0.5 * $t_ref}] $bus_in
set_input_delay -clock clk_ref -min 0.0 $bus_in

# rst_n: the chip's asynchronous reset, into fiel_rst_sync's two flops in each domain (asynchronous assertion,
# release taken by the synchroniser's first stage, which may go metastable and has a whole period to resolve).
# It has no clock and no hold check; its assertion reaches every flop (through each synchroniser's clear) within one
# ck_cnt period.
set_false_path -hold -from [get_ports rst_n]
set_max_delay $t_cnt -from [get_ports rst_n]

# ---- outputs ---------------------------------------------------------------------------------------------------
# c, f and dith (clk_acc flops) drive the DCO's unit drivers, whose switches set its capacitance: the codes must
# settle within half a period of the clk_acc rise that set them, before the falling edge where the logic samples the
# next sign (the loop's latency as the model counts it); the drivers have no hold time. Load: a unit driver's input
# and its wire.
set dco_out [get_ports {c[*] f[*] dith}]
set_output_delay -clock clk_acc -max [expr {0.5 * $t_acc}] $dco_out
set_output_delay -clock clk_acc -min 0.0 $dco_out

# The register bus's read data, lock and fail go to clk_ref flops of the chip; p (the divider's modulus) and bias_en
# (BIAS and LDO) are static registers: each is held to half a period at the latest (the reader's wires and setup)
# and to no hold time at the earliest.
set ref_out [get_ports {reg_rdata[*] lock fail p[*] bias_en}]
set_output_delay -clock clk_ref -max [expr {0.5 * $t_ref}] $ref_out
set_output_delay -clock clk_ref -min 0.0 $ref_out
# byp (the DCO's head-gate bypass, an analog switch) is the OR of en (a flop on clk_ref's rise) and byp_hold (a flop
# on its fall, fiel_seq): it has no hazard while each input changes within a quarter period of its own edge, since
# the two edges are half a period apart. Held to a quarter period against both edges, each path gets a quarter period from its own edge.
set_output_delay -clock clk_ref -max [expr {0.25 * $t_ref}] [get_ports byp]
set_output_delay -clock clk_ref -clock_fall -max [expr {0.25 * $t_ref}] -add_delay [get_ports byp]
set_output_delay -clock clk_ref -min 0.0 -add_delay [get_ports byp]
set_output_delay -clock clk_ref -clock_fall -min 0.0 -add_delay [get_ports byp]
set_load 0.010 [all_outputs]

# ---- derate ----------------------------------------------------------------------------------------------------
# 5 % on cells and nets, clock and data: late paths 5 % slower, early paths 5 % faster (on-chip variation)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
