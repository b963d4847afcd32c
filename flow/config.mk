export DESIGN_NAME = flusram_ctrl
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/flusram_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/flusram_ctrl.sdc

# clock period from the measured gate-delay ratio
ifeq ($(strip $(FLUSRAM_CLOCK_NS)),)
  $(error FLUSRAM_CLOCK_NS is not set)
endif
export FLUSRAM_CLOCK_NS

# the platform looks for a number after -period in the SDC, where this one has a variable
export ABC_CLOCK_PERIOD_IN_PS := $(shell awk 'BEGIN { print $(FLUSRAM_CLOCK_NS) * 1000 }')

export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.02

# the platform's power straps need a core wider than 54 um
export DIE_AREA  = 0 0 115 115
export CORE_AREA = 17.5 17.5 97.5 97.5

# the Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# plain fill only, since the kit's decap cells break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
