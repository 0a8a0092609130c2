here := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = cal_ctrl
export PLATFORM    = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(here)/../rtl/cal_ctrl.sv
export SDC_FILE           = $(here)/cal_ctrl.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs
export CAL_CTRL_SDC       = $(SDC_FILE)

# repaired at both corners. The margin is one that the routed design meets without hold
# buffers, which would leak in power-down.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# 1470 um2 of cells after synthesis, two thirds of it flops: a core of 69 by 68 um holds them
# at a third, with room for the tree. The platform's power ring takes 17.5 um on each side.
# The core on the site's grid and the rows', 18 rows.
export DIE_AREA      = 0 0 103.68 105.84
export CORE_AREA     = 17.28 18.90 86.40 86.94
export PLACE_DENSITY = 0.6

# no port buffers: each would leak in power-down, and the flops drive the ports' loads
export DONT_BUFFER_PORTS = 1

# tracks on the cells' grid, and routing resources
export MAKE_TRACKS   = $(here)/make_tracks.tcl
export FASTROUTE_TCL = $(here)/fastroute.tcl

# fanout of 8 holds on the clock too; buf_1 in the tree, which leaks half of what buf_2 does
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_LIST     = sg13g2_buf_1
export CTS_BUF_DISTANCE = 100

# port budgets follow the built tree: the SDC is read again before repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(here)/post_cts.tcl

# no decaps among the fillers, which go in after detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
