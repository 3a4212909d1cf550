export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

# DESIGN
export PLATFORM = sky130hd
export DESIGN_NAME = amux_ctrl
export DESIGN_NICKNAME = amux_ctrl
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/amux_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/amux_ctrl.sdc
export CONTROLLER_SDC = $(SDC_FILE)
export ABC_CLOCK_PERIOD_IN_PS = 20000

# FLOORPLAN
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.35

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
# The flow times without the 5 % derate and with estimated wires. A margin of 0.25 ns
# on hold repair leaves about 0.2 ns once the routed block is extracted and derated.
export HOLD_SLACK_MARGIN = 0.25

# Port budgets count from the mean clock arrival, which exists only once the tree is
# built. Timing repair therefore moves from the tree step into a hook that reads the
# constraints again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl

# conb_1 beside some cells breaks npc.2, so it is padded before every legalisation.
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/padding.tcl

# The machine's cores are shared
export NUM_CORES = 2
