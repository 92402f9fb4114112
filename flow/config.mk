PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# DESIGN
export PLATFORM = ihp-sg13g2
export DESIGN_NAME = tac8t_ctrl
export DESIGN_NICKNAME = tac8t_ctrl
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/tac8t_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 25000

# WORK AREA
# Every result, report and log stays under build/flow, never under FLOW_HOME.
export WORK_HOME ?= $(PROJECT_ROOT)/build/flow
export FLOW_VARIANT = base
export NUM_CORES = 2

# CORNERS
SG13G2_LIBS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SG13G2_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SG13G2_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# The stock grid puts 5 um TopMetal rings around the core and needs a core wider than 48 um
# for its TopMetal1 straps.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl

# CLOCK TREE AND REPAIR
# The kit's fanout limit of 8 binds the tree too. Timing is repaired after the tree in
# post_cts.tcl instead of the stock step, so that the SDC is read again with the tree built.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export TAC8T_SDC = $(SDC_FILE)
# The hold margin makes repair pad every pin path to its hold budget, 0.35 ns at the slow corner
# and 0.2 ns at the fast one, which the co-simulated macro relies on.
export HOLD_SLACK_MARGIN = 0.25

# Hold repair pads in small steps. With the larger delay cells it put a 0.63 ns
# sg13g2_dlygate4sd3_1 on MEN at the slow corner, and MEN's longest path sets how soon the RBL
# restore can start.
export DONT_USE_CELLS = sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1

# ROUTING
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/global_route.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# The fill is placed after detailed routing, where the kit's decap cells are not clean, so it
# holds none.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The flow ends with `make drc`. The stock `make lvs` checks nothing as installed here, because
# the platform sets no KLAYOUT_LVS_FILE and the target only writes "LVS not supported".
