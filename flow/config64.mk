# The control of tac8t_64: the same latches with six address bits, in a work area of its own.
include $(abspath $(dir $(lastword $(MAKEFILE_LIST))))/config.mk

export DESIGN_NICKNAME = tac8t_ctrl64
export VERILOG_TOP_PARAMS = ADDR_BITS 6
export WORK_HOME = $(PROJECT_ROOT)/build/flow64
