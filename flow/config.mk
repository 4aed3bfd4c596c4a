# Read by the stock ORFS Makefile; bench/flow.py sets JERBOA_ROOT and JERBOA_WORK.
export DESIGN_NAME = jerboa_cal
export DESIGN_NICKNAME = jerboa_cal
export PLATFORM = sky130hd
export WORK_HOME = $(JERBOA_WORK)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(JERBOA_ROOT)/rtl/jerboa_cal.sv
export VERILOG_INCLUDE_DIRS = $(JERBOA_ROOT)/rtl
export SDC_FILE = $(JERBOA_ROOT)/flow/jerboa_cal.sdc
export JERBOA_SDC = $(SDC_FILE)

# The platform's adder map makes the counter a ripple chain that misses the div_clk period at the slow corner.
export ADDER_MAP_FILE :=

export CORE_UTILIZATION = 40
export TNS_END_PERCENT = 100

# LIBERTY CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Timing repair after the clock tree runs in post_cts.tcl, once the tree's latencies are known.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(JERBOA_ROOT)/flow/post_cts.tcl
