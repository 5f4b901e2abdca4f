# rx_logic on ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME = rx_logic
export PLATFORM = ihp-sg13g2

# Sources in the order of rtl/Makefile
export VERILOG_FILES = $(addprefix $(RTL_DIR)/,rx_gearbox.sv prbs_gen.sv prbs_check.sv rx_train.sv rx_regs.sv rx_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 4000

# Time both corners in every step
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan and placement
# At 40 % the detailed route took about a fifth less CPU time, but the register read kept 0.07 ns
# of setup slack against 0.21 ns at 45 %, so the core stays at 45 %.
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.50
# Pad every cell by one site on each side. With the cells abutting, each pin access of the
# global and detailed routers took about two minutes on three threads, against about 15 s with
# the padding.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export IO_CONSTRAINTS = $(FLOW_DIR)/io.tcl
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock tree, within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree, once the port budgets have followed it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export RX_LOGIC_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.05

# Repair setup to a small margin only. The worst slack after detailed routing and extraction has
# come out above the global-route estimate, so a larger margin would only add repair time. Leave
# out the buffering move, which on an earlier revision of this block left chains of twenty and
# more buffers in series inside adders, each placed beside the last.
export SETUP_SLACK_MARGIN = 0.05
export SETUP_MOVE_SEQUENCE = unbuffer,sizeup,swap,clone,split

# Plain fillers, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Leave out the IR-drop analysis, the clock skew reports and the final pictures, which nothing reads
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
export REPORT_CLOCK_SKEW = 0
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/post_report.tcl
