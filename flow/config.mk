# Gain-decode flow configuration
# Read by the stock OpenROAD flow through DESIGN_CONFIG; flow/run.sh sets WORK_HOME.

TAHR_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = gain_decode
export DESIGN_NICKNAME = gain_decode
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TAHR_ROOT)/rtl/gain_decode.sv
export SDC_FILE = $(TAHR_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair both corners, not only the default typical one;
# SLOW_LIB_FILES and FAST_LIB_FILES come from the platform, the 5 % derate from the SDC
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# five logic cells; the stock grid needs a core of 54 um for its TopMetal straps
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.3

# tracks on the cells' grid
export MAKE_TRACKS = $(TAHR_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(TAHR_ROOT)/flow/fastroute.tcl

# no decap among the fill: it breaks M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

export OR_SEED = 1
