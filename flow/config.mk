# FIEL logic (rtl/, top fiel_ctrl) through the stock OpenROAD flow on ihp-sg13g2. Run by flow/run.sh, which gives
# WORK_HOME and FLOW_VARIANT, so that every output lies under the build folder and none in $FLOW_HOME.
export DESIGN_NAME     = fiel_ctrl
export DESIGN_NICKNAME = fiel_ctrl
export PLATFORM        = ihp-sg13g2

FIEL_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
FIEL_RTL  := $(abspath $(FIEL_FLOW)/../rtl)

# rtl/*.sv as found, the package first (every module imports it); SystemVerilog through yosys's read_slang
export VERILOG_FILES      = $(FIEL_RTL)/fiel_pkg.sv $(sort $(filter-out %/fiel_pkg.sv,$(wildcard $(FIEL_RTL)/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FIEL_FLOW)/constraint.sdc

# Repair at both library corners (a single-corner repair leaves the other's misses): slow 1.08 V 125 C and fast
# 1.32 V -40 C, the platform's SLOW_LIB_FILES and FAST_LIB_FILES. Hold repaired with 50 ps to spare, so that the
# routed design keeps positive hold slack after detailed routing's parasitics.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Floorplan: 26 % utilisation. The rows' gaps take decap cells (below), whose Activ lifts the core's Activ density
# to about 41 %; the kit's global minimum of 35 % over the whole layout then needs the core to be 86 % of the die
# (the 17.5 um margin for the supply rings holds no Activ): at 40 % utilisation (370 um core, 405 um die) the Activ
# density was 34.1 %.
export CORE_UTILIZATION = 26
export PLACE_DENSITY    = 0.60

# Clock tree: Liberty's fanout limit of 8 binds the tree's leaves; buffers at most 100 um apart on the trunk
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing: tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5), and the layer adjustment
export MAKE_TRACKS   = $(FIEL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(FIEL_FLOW)/fastroute.tcl

# The kit's global density minimum of 35 % (Activ, Metal1 to Metal5): decap cells fill the rows before detailed
# routing (flow/decap.tcl; placed after routing, as FILL_CELLS would, they break M1.b), and the metal fill is denser
# than the platform's (flow/fill.json: shapes up to the 5 um limit, 0.5 um from other metal against the kit's 0.42).
# Gaps of one to three sites stay for the antenna repair's diodes after detailed routing; FILL_CELLS closes them.
export PRE_DETAIL_ROUTE_TCL = $(FIEL_FLOW)/decap.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL             = 1
# (override: the platform sets FILL_CONFIG with =, after this file)
override export FILL_CONFIG = $(FIEL_FLOW)/fill.json

export TNS_END_PERCENT = 100

# ABC's target: ck_cnt's period (the SDC's periods are Tcl expressions, which the platform's reader cannot take)
export ABC_CLOCK_PERIOD_IN_PS = 3327
