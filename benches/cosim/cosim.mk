# d_cosim build of the logic for the transistor decks (bench side). From the repository root:
#   make -f benches/cosim/cosim.mk cosim         -> build/cosim/fiel_loop.vvp (Icarus, for simulation="ivlng")
#   make -f benches/cosim/cosim.mk cosim-smoke   -> ngspice runs benches/cosim/smoke.sp (2 us, prints the codes)
# or `include benches/cosim/cosim.mk` in the top Makefile.
COSIM_DIR ?= build/cosim
# rtl/fiel_pkg.sv first: Icarus needs the package before the modules that import it
COSIM_SRC := rtl/fiel_pkg.sv $(filter-out rtl/fiel_pkg.sv,$(sort $(wildcard rtl/*.sv))) benches/cosim/fiel_loop_cosim.sv

.PHONY: cosim cosim-smoke

cosim: $(COSIM_DIR)/fiel_loop.vvp ## compile the logic and its d_cosim wrapper with Icarus (build/cosim/fiel_loop.vvp)

$(COSIM_DIR)/fiel_loop.vvp: $(COSIM_SRC)
	mkdir -p $(COSIM_DIR)
	iverilog -g2012 -s fiel_loop_cosim -o $@ $(COSIM_SRC)

cosim-smoke: cosim ## ngspice smoke run of the d_cosim logic: 52 MHz clk_acc, a sign pattern, the fine code moves
	ngspice -b benches/cosim/smoke.sp
