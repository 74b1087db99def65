# misard_seq through the stock flow

export DESIGN_NAME     = misard_seq
export DESIGN_NICKNAME = misard_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(MISARD_ROOT)/rtl/misard_seq.sv
export SDC_FILE           = $(MISARD_ROOT)/flow/misard_seq/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair both corners, not the flow's default one
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Fix the die, because a die sized by utilization is too narrow for the
# platform's TopMetal1 power straps
export DIE_AREA      = 0 0 160 160
export CORE_AREA     = 25 25 135 135
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
