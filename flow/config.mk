# erdkeep BIST controller through the stock OpenROAD-flow-scripts (sky130hd), RTL to routed layout.
# Run by flow/run.sh (make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk), which works in a
# folder outside the sources; flow/judge.tcl then times the result one Liberty corner at a time.
# No LVS: the flow's `make lvs` fails as installed on sky130hd (its deck can't read a resistor of the
# cells' CDL), so the flow stops at `finish`.

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ERDKEEP_ROOT ?= $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = erdkeep_bist
export DESIGN_NICKNAME = erdkeep_bist
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(ERDKEEP_ROOT)/rtl/erdkeep_bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/erdkeep_bist.sdc

# ABC's delay target in ps: the flow reads the SDC's number as it stands, which is in ns on sky130hd
export ABC_CLOCK_PERIOD_IN_PS = 20000

# a few hundred cells: 40% utilisation leaves the router room, and the die stays ~100 um a side
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# The flow repairs what it has loaded: both ends of the operating range (1.62-1.98 V, -40 to 85 C),
# so setup is repaired at the slow view and hold at the fast one. Slow: ss 1.60 V -40 C, the slowest
# ss view near 1.62 V (dfxtp_1's clock to Q is 8% longer than at 100 C). Fast: ff 1.95 V -40 C, the
# fastest ff view (the kit has no 1.98 V view; 1.95 V is the nearest).
SC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold repaired 0.1 ns past zero: the judge's early derate (0.95) and extracted parasitics may
# take back a few tens of ps from the flow's own figure
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# the router's only seed, fixed
export OR_SEED = 1
