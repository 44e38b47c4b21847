# db_ctrl through OpenROAD-flow-scripts on sky130hd (make flow; flow/run.py runs it where ORFS lies,
# with DESIGN_CONFIG pointing here and WORK_HOME in build/flow).
DB_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = db_ctrl
export DESIGN_NICKNAME = db_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(DB_FLOW_DIR)../rtl/db_ctrl.sv
# typedef enum, always_ff/always_latch and casts: read through yosys's built-in slang frontend
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(DB_FLOW_DIR)db_ctrl.sdc

# the two corners the flow repairs and signs ('signoff help closing'; sign-off's own sky130hd corners):
# slow ss 1.60 V 100 C, fast ff 1.95 V -40 C. The kit has no 125 C or 1.62 V library; at 1 MHz the
# paths are a few ns against 1000 ns. Synthesis maps on the platform's tt library (LIB_FILES).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# the tree first, then the SDC again with the clock propagated and one repair ('signoff help closing')
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DB_FLOW_DIR)post_cts.tcl
export DB_CTRL_SDC            = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# floorplan: synthesis gives 190 cells, 2132 um2 (40 flops and a latch); routed with the taps, the
# clock tree and the port buffers, 2537 um2 (run FL). A fixed die, 75 x 75 um, keeps the area a known
# figure; its core, 63.9 x 65.3 um on the site grid, is then 61 % used and holds the met4 and met5
# straps of the platform's grid (pitch 27.1 um) and the 24 pins on its edges. Placement density just
# above the use, so the cells are spread evenly over the core.
export DIE_AREA   = 0 0 75 75
export CORE_AREA  = 5.52 5.44 69.46 70.72
export PLACE_DENSITY = 0.65

# one thread: CI's machine is shared (the common brief)
export NUM_CORES = 1
