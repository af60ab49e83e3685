# witness-therm controller (rtl/wt_ctrl.sv) in the stock OpenROAD-flow-scripts flow, ihp-sg13g2.
# Run by scripts/flow.sh, which sets WORK_HOME (all output under build/flow or $SIGNOFF_DIR).
WT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = wt_ctrl
export DESIGN_NICKNAME = wt_ctrl
export PLATFORM        = ihp-sg13g2

# SystemVerilog: read by Yosys's built-in slang frontend.
export VERILOG_FILES      = $(WT_ROOT)/rtl/wt_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(WT_ROOT)/rtl/wt_ctrl.sdc
# The platform reads the period from a literal '-period' in the SDC; this one is a variable.
export ABC_CLOCK_PERIOD_IN_PS = 100000000

# Repair against both corners the report judges: slow (1.08 V, 125 C) for setup, fast
# (1.32 V, -40 C) for hold. The platform's SLOW_LIB_FILES and FAST_LIB_FILES are kept.
export CORNERS = slow fast
# Hold repaired with 50 ps to spare over the SDC's 5% derate and uncertainty.
export HOLD_SLACK_MARGIN = 0.05

# Floorplan: about 160 cells, 2,700 um^2 at synthesis; 40% leaves room for hold buffers
# and routing with five metals. The platform's 17.5 um margin carries the power ring.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# The kit's Liberty limits fanout to 8, the clock tree too: leaves of 8 sinks at most, and
# buffers along the root's way. 31 flip-flops and the clk_cmp gate.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid: 0.48 um in x and 0.42 um in y on Metal1 to
# Metal5, and 30% of each routing layer held back in global routing.
export MAKE_TRACKS   = $(WT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(WT_ROOT)/flow/fastroute.tcl

# Fillers only: the platform's decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
