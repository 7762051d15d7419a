# Olidec register flow

# The driver copies this folder, with the register's source under rtl/, into a run folder.
export OLIDEC_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = olidec_reg
export DESIGN_NICKNAME = olidec_reg
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(OLIDEC_FLOW_DIR)/rtl/olidec_reg.sv
export SDC_FILE = $(OLIDEC_FLOW_DIR)/olidec_reg.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair and report both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Keep each clock buffer within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill with the filler cells alone, leaving out the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Report each corner's worst paths after extraction
export POST_FINAL_REPORT_TCL = $(OLIDEC_FLOW_DIR)/corner_timing.tcl
