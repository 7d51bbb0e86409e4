# Gain-decode flow configuration

# Read by the stock OpenROAD flow through DESIGN_CONFIG. flow/run.sh sets WORK_HOME.
# Every other setting is the platform's. The Design failures (Gain decode) hold the run
# behind the one departure kept here and the runs that removed the others.

TAHR_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = gain_decode
export DESIGN_NICKNAME = gain_decode
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TAHR_ROOT)/rtl/gain_decode.sv
export SDC_FILE = $(TAHR_ROOT)/flow/constraint.sdc

# twelve cells; the stock grid needs a core of 54 um for its TopMetal straps,
# which no core utilization gives
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
