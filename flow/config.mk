# bocage_cal on sky130hd

BOCAGE_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = bocage_cal
export DESIGN_NICKNAME = bocage_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(BOCAGE_ROOT)/rtl/bocage_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BOCAGE_ROOT)/flow/bocage_cal.sdc

# repair at both ends of the supply and temperature range
# At 1.60 V the -40 C ss library is about 0.2 ns slower on the code outputs than
# the 100 C one, so it stands for ss_cold and ss_hot both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# repair past zero, as the routed extraction differs from the flow's estimates
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Keep the die far larger than the dozen flip-flops need, so that routing
# converges in a few passes and the power straps have room.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.4

# Buffer the inputs only. The resizer does not size flip-flops, and the output
# buffer behind the dfstp_1 on code[4] left that bit 60 ps late at the slow
# corner. Each code bit drives a few fF inside the chip.
export BUFFER_PORTS_ARGS = -inputs
