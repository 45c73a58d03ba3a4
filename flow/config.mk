# rx_logic in the stock ORFS flow on sky130hd (run by flow/run.sh)

export PLATFORM = sky130hd
export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = rx_logic

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

# sources, read by slang as rtl/Makefile reads them
export VERILOG_FILES = $(addprefix $(RTL_DIR)/,rx_pkg.sv band_table_pkg.sv gearbox.sv \
  prbs7_check.sv fcount.sv align.sv seq.sv regs.sv rx_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Fastest clk250 the logic sees, with 10 % margin. The band search starts in the slowest band and
# stops at the first band counting above 1280, so clk_word stays at most one band step (about
# 8 %) above 125 MHz; in RESET, band 15 at 0.5 VDD gives 121 MHz at ff. The SDC takes the period
# from here.
export CLK250_PERIOD_NS ?= 3.636
export ABC_CLOCK_PERIOD_IN_PS := $(shell python3 -c 'print(round($(CLK250_PERIOD_NS) * 1000))')

# Timing corners. The platform sets only the typical Liberty. No hd library sits at 125 C,
# 1.71 V or 1.89 V, so we take ss at 100 C and 1.60 V, slower than the lane's ss corner, and
# ff at -40 C and 1.95 V, faster than its ff corner. Both bound the lane's supply range from
# outside.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# repair
# Setup repair works on the worst tenth of the violating endpoints, to keep run time short.
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 10
export NUM_CORES ?= 4

# clk_word's own driver and the per-corner slack report
export LANE_FLOW_DIR = $(FLOW_DIR)
export POST_SYNTH_TCL = $(FLOW_DIR)/word_clock.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
