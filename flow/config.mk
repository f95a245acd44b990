# ORFS configuration of the logic
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = sscg_logic
export DESIGN_NICKNAME = sscg_logic
export PLATFORM = ihp-sg13g2

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/sscg.sdc
export ABC_AREA = 1

# Clock gate
# The kit bars its clock-gating cell in the Liberty and in the platform's list. The RTL places sg13g2_lgcp_1 by
# hand, so it is lifted for that cell alone: the list below is the platform's without it, and every stage reads
# Liberty copies without its dont_use, which flow.tcl writes under the work folder.
override export DONT_USE_CELLS = sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2
export SSCG_LIB_DIR = $(WORK_HOME)/lib

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SSCG_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SSCG_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(SSCG_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
# Repair setup without inserting buffers: after global routing the resizer answered long paths with chains of
# 30 to 40 minimum-size buffers in series, each 4 to 5 ns
export SETUP_MOVE_SEQUENCE = unbuffer,sizeup,swap,clone,split

# Floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Pins
# Keep the pins 80 um from the die's corners. A ref_clk pin 60 um from one sat next to the power grid on Metal3
# and held a spacing violation through 15 routing passes.
export PLACE_PINS_ARGS = -corner_avoidance 80

# Place
# A site of room on each side of every cell keeps neighbours' pin access apart, which cut pin access from five
# minutes to half a minute. Two sites in detailed placement leave fewer Metal2 spacing violations after the
# router's second pass.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# Clock tree
# Liberty's fanout limit of 8 binds the tree too, so leaves are clustered by 8 and the root is buffered.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Leave out sg13g2_buf_16: a tree of it drew 8.3 of the logic's 26 mW at typical
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SSCG_SDC = $(SDC_FILE)

# Route
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The detailed router computes its own access points, because the antenna diodes that it inserts after routing
# have none from global routing, and routing them again stops on a guide that reaches no pin.
export DETAILED_ROUTE_ARGS = -drc_report_iter_step 5 -verbose 1

# Reports
# The final sessions extract, time and measure the design themselves, so the stock metric reports are skipped,
# and the final report is given no extraction rules so that it skips its own extraction and IR drop analysis.
export SKIP_REPORT_METRICS = 1
override export RCX_RULES =
