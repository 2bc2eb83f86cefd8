# wwb_ctrl on sky130hd

export DESIGN_NAME = wwb_ctrl
export DESIGN_NICKNAME = wwb_ctrl
export PLATFORM = sky130hd

# The flow includes this file by DESIGN_CONFIG, so paths count from its folder.
export WWB_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export WWB_ROOT := $(abspath $(WWB_FLOW_DIR)/..)

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(WWB_ROOT)/rtl/wwb_ctrl.sv
export SDC_FILE = $(WWB_FLOW_DIR)/wwb_ctrl.sdc

# The flow unsets SDC_FILE before CTS, so the post-CTS script finds the SDC under this name.
export WWB_SDC = $(WWB_FLOW_DIR)/wwb_ctrl.sdc

# Liberty for repair
# The kit has no view at 0 or 70 C and none above 1.95 V. The ss views at 1.60 V lie below the
# 1.62 V minimum, and the ff view at 1.95 V is the fastest the kit offers, 30 mV short of 1.98 V,
# which the 5% early derate covers. At these supplies the cells invert with temperature (inv_1
# is slower at 100 C, dfrtp_1 at -40 C), so the flow repairs at the customary hot-slow and
# cold-fast views and the sign-off timing also checks the cold-slow and hot-fast ones.
export WWB_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WWB_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(WWB_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# clock tree
# Every buffer on the free-running clock toggles at 1 MHz for good, and the stock tree put seven
# clkbuf_8 there, about 0.4 uA at tt against the logic's 60 nA. The tree is therefore built only
# for the gated clock, from clkbuf_1 without delay buffers or dummy loads, and the port drives the
# free clock's three sinks (the release synchroniser and the clock gate) directly.
export CTS_ARGS = -clk_nets gated_clk -sink_clustering_enable -repair_clock_nets \
  -no_insertion_delay -dont_use_dummy_load \
  -buf_list sky130_fd_sc_hd__clkbuf_1 -root_buf sky130_fd_sc_hd__clkbuf_1

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WWB_FLOW_DIR)/post_cts.tcl

# repeatable routing
export OR_SEED = 1
