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

# Build the tree behind the clock gate only
# A tree on clk runs through sleep. Its seven buffers took 58 uA at the fast
# corner, three times the sequencer's idle limit, so clk drives the gate's
# latch and AND alone. Liberty's fanout limit of 8 binds the clusters.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
                  -sink_clustering_size 8 -clk_nets gated_clock
