# ==============================================================================
# config.mk  OpenROAD flow settings for seslog_ctrl
# ==============================================================================

SESLOG_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SESLOG_ROOT := $(abspath $(SESLOG_FLOW)/../..)
SESLOG_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = seslog_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(SESLOG_ROOT)/rtl/seslog_ctrl.sv
export SDC_FILE           = $(SESLOG_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Cells
# The list is the one synthesis reads. Without it the flow buffers the ports
# with clkdlybuf4s15_1. The platform appends its own probe and lpflow cells.
export DONT_USE_CELLS    := $(shell sed -e 's/\#.*//' $(SESLOG_ROOT)/scripts/ctrl/dont_use.txt)

# The platform sets buf_4 for pass-through wires after this file is read, so
# override is needed to give the buf_2 of synthesis instead.
override export MIN_BUF_CELL_AND_PORTS = sky130_fd_sc_hd__buf_2 A X

# Corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SESLOG_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SESLOG_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# A small hold margin is kept because the flow repairs hold with both
# corners loaded, while sign-off times one corner at a time.
export HOLD_SLACK_MARGIN  = 0.05

# Floorplan
# The die is sized by the platform grid rather than by the few cells. A core
# under about 29 um high leaves no room for a met5 strap (PDN-0185).
export DIE_AREA           = 0 0 50 50
export CORE_AREA          = 5 5 45 45

# Run
export NUM_CORES          = 2
