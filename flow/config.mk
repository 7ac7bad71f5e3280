# haglo_ctrl through OpenROAD-flow-scripts on ihp-sg13g2 (flow/run.py passes DESIGN_CONFIG and WORK_HOME)
HAGLO_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME     = haglo_ctrl
export DESIGN_NICKNAME = haglo_ctrl
export PLATFORM        = ihp-sg13g2

# yosys's built-in read_slang reads the SystemVerilog, on one thread
export VERILOG_FILES      = $(sort $(wildcard $(HAGLO_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SYNTH_SLANG_ARGS   = --threads 1
export SDC_FILE           = $(HAGLO_ROOT)/flow/haglo_ctrl.sdc
# ABC maps for the tighter clock, clk_cnt's 12.5 ns (the flow would take the SDC's first period)
export ABC_CLOCK_PERIOD_IN_PS = 12500

# floorplan: cells on 55 % of the core, at most 70 % in any bin of placement
export CORE_UTILIZATION = 55
export PLACE_DENSITY    = 0.70
export MAKE_TRACKS      = $(HAGLO_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL    = $(HAGLO_ROOT)/flow/fastroute.tcl

# both corners repaired in one session; flow/run.py times them one at a time
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the tree's leaves; the root needs a buffer distance. A leaf
# of 8 sinks needs no 16x buffer (the default's choice): 2x and 4x buffers drive the two trees
# (clk_log's free one and the gated one) for 0.29 mW less at typical, at the same slack
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST     = sg13g2_buf_2 sg13g2_buf_4

# timing repair after the tree with the SDC read again on propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(HAGLO_ROOT)/flow/post_cts.tcl
export HAGLO_SDC              = $(SDC_FILE)

# fill without decaps: placed before detailed routing, they route clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
