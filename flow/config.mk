CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(CONFIG_DIR)/..)

export DESIGN_NAME = ambsar_ctrl
export DESIGN_NICKNAME = ambsar_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/ambsar_ctrl.sv
export SDC_FILE = $(CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# repaired at both ends of the macro's range; flow/run.sh gives SLOW_LIB_FILES and FAST_LIB_FILES
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2

# two met4 and two met5 straps of the stock grid fit across the core
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 64.6
export PLACE_DENSITY = 0.5

export OR_SEED = 1
