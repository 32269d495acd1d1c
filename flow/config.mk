# Wake-up sequencer through the stock OpenROAD flow on sky130hd
NYADEL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
NYADEL_ROOT := $(abspath $(NYADEL_FLOW)/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = nyadel_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(NYADEL_ROOT)/rtl/nyadel_seq.sv
export SDC_FILE = $(NYADEL_FLOW)/nyadel_seq.sdc

# synthesis, with the project's own SystemVerilog front end
# The flow would pass the SDC's period in ns to ABC, which takes ps.
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 25000
export ABC_AREA = 1

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan, on the site grid
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10.12 10.88 59.8 59.84
export PLACE_DENSITY = 0.5

# repeatable runs
export OR_SEED = 7
export NUM_CORES = 1
