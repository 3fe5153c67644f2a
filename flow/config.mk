# bb_ctrl on sky130hd

CTRL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
PDK_ROOT ?= /opt/pdk
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = bb_ctrl
export PLATFORM = sky130hd

# Sources
export VERILOG_FILES = $(CTRL_FLOW)/../rtl/bb_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CTRL_FLOW)/constraint.sdc

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# The die is far larger than the cells need, so that the grid has two straps each way on met4 and met5.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4

# Timing repair
# The stage's own repair after the tree is skipped. post_cts.tcl repairs instead, after it reads the SDC
# again with the tree built.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export CTRL_SDC_FILE = $(SDC_FILE)

# Pump clock gate
# The resizer may only swap pump_gate within its footprint, so barring the larger sizes keeps the kit's
# dlclkp_1 that the transistor-level netlist uses. A dont_touch instead stops the tree builder (ODB-0370)
# and leaves the cell off the supply nets.
export DONT_USE_CELLS = sky130_fd_sc_hd__dlclkp_2 sky130_fd_sc_hd__dlclkp_4

# Hooks
export PRE_DETAIL_PLACE_TCL = $(CTRL_FLOW)/pad_tie.tcl
export PRE_CTS_TCL = $(CTRL_FLOW)/pad_tie.tcl
export POST_CTS_TCL = $(CTRL_FLOW)/post_cts.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CTRL_FLOW)/pad_tie.tcl
