# pll_ctrl on ihp-sg13g2

FLOW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_ROOT)/..)

export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM = ihp-sg13g2

# Read the SystemVerilog through read_slang, all files at once
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/rtl/, sync_bits.sv reset_sync.sv freq_counter.sv \
    slip_monitor.sv mode_math.sv trim_search.sv ctrl_registers.sv ctrl_sequencer.sv pll_ctrl.sv)
export SDC_FILE = $(FLOW_ROOT)/constraint.sdc

# Map for area, because the paths have slack to spare and fewer cells route sooner
export ABC_AREA = 1

# SDC_FILE is unset by the time the post-CTS hook runs, so pass it again under another name
export PLL_CTRL_SDC = $(FLOW_ROOT)/constraint.sdc

# Time and repair both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan and placement
# A site either side of every cell eases pin access, so detailed routing converges sooner.
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.62
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 60
export CTS_BUF_DISTANCE = 100

# Repair timing after the tree, with the clocks propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_ROOT)/post_cts.tcl

# Tracks on the cells' grid, and the global router's layers
export MAKE_TRACKS = $(FLOW_ROOT)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_ROOT)/fastroute.tcl

# Fill with the kit's fillers only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Per-corner slacks for the bench
export POST_FINAL_REPORT_TCL = $(FLOW_ROOT)/corner_report.tcl
