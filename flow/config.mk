# ==============================================================================
# config.mk                  ORFS set-up of either die
# ==============================================================================
#
# DESIGN_NAME and VERILOG_FILES (packages first) are given on the make
# command line.

ifeq ($(filter lobvane_tx lobvane_rx,$(DESIGN_NAME)),)
  $(error DESIGN_NAME must be lobvane_tx or lobvane_rx)
endif
ifeq ($(strip $(VERILOG_FILES)),)
  $(error VERILOG_FILES must list the RTL)
endif

LOBVANE_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export PLATFORM           = asap7
export SDC_FILE           = $(LOBVANE_FLOW)lobvane.sdc
export SYNTH_HDL_FRONTEND = slang
export CORNER             = WC
export CORE_UTILIZATION   = 40
