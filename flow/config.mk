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
# The kit's delay cells delay through long inner devices whose channel charge drives their
# inner node below VSS on a fast input edge: 0.27 to 0.30 V for the dlygate4sd and clkdlybuf4s50
# cells (0.5 um), 0.17 V for clkdlybuf4s25 (0.25 um), in decks of each cell alone extracted from
# the kit's layout at tt. The EN edge bench read 2.09 V of oxide at tt on a dlygate4sd3_1 hold
# buffer, and 2.02 V on a clkdlybuf4s25_1 port buffer with the 0.5 um cells barred, so hold repair
# may not use those. With only 0.15 um buffers hold repair stops at its buffer limit, and without
# port buffers the bench read 2.19 V at a stack node of a gate that a port then drives.
export DONT_USE_CELLS = sky130_fd_sc_hd__dlygate4sd1_1 sky130_fd_sc_hd__dlygate4sd2_1 \
  sky130_fd_sc_hd__dlygate4sd3_1 sky130_fd_sc_hd__clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_2

export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WWB_FLOW_DIR)/post_cts.tcl

# repeatable routing
export OR_SEED = 1
