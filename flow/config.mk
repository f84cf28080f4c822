export DESIGN_NAME = menbias_seq
export PLATFORM    = sky130hd

export MENBIAS_FLOW = $(abspath $(dir $(DESIGN_CONFIG)))
export MENBIAS_ROOT = $(abspath $(MENBIAS_FLOW)/..)

export VERILOG_FILES = $(MENBIAS_ROOT)/rtl/menbias_seq.sv
export SDC_FILE      = $(MENBIAS_FLOW)/constraint.sdc

# corners
# Synthesis keeps the typical Liberty of LIB_FILES. Placement, repair and the
# reports time the slow and fast corners.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

export PRE_GLOBAL_PLACE_TCL = $(MENBIAS_FLOW)/pre_place.tcl
export POST_DETAIL_ROUTE_TCL = $(MENBIAS_FLOW)/post_route.tcl

# The benches simulate these cells as transistors. Inputs change only between wakes, so they take
# no port buffers, and one-x clock buffers drive the 14 flops well within the period.
export DONT_BUFFER_PORTS = 1
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1
