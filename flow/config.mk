export DESIGN_NAME = fm_ctrl
export PLATFORM = sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/fm_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# synthesis
# the flow places and routes the project's own netlist (make ctrl), the one that
# circuits/fm_ctrl.spice is written from, rather than synthesising another
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/ctrl/fm_ctrl.v
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# timing corners
CELL_LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# hold repair keeps 0.1 ns in hand, because it works on parasitics estimated
# before routing
export HOLD_SLACK_MARGIN = 0.1

# buffer_ports picks clkdlybuf4s15_1, a delay cell, unless the port buffer is named
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# floorplan
# a core of 49 um leaves room for the stock grid's met4 and met5 straps, which are
# 27 um apart
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.3
