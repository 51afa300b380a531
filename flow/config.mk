# OpenROAD-flow-scripts configuration for the band search on sky130hd

flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
liberty_dir = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = vco_band_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(flow_dir)/../rtl/vco_band_search.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/constraint.sdc

# The platform's half-adder map leaves fb_count's incrementer as a ripple chain that misses 160 MHz
# at the slow corner, so ABC maps the adders instead.
export ADDER_MAP_FILE :=

# The flow unsets SDC_FILE before clock tree synthesis, so the hook finds the SDC under this name.
export BAND_SEARCH_SDC = $(flow_dir)/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.5

# A site either side of each cell keeps neighbouring pins apart, so the detailed router starts
# with fewer met1 shorts and finishes sooner. It also keeps conb_1 ties clear of the npc.2 rule.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Port budgets count from the built tree, so timing is repaired only after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl

# routing
export OR_SEED = 1
