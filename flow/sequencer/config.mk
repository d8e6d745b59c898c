# ------------------------------------------------------------------------------
# config.mk                Flow settings of the self-test sequencer
# ------------------------------------------------------------------------------

SEQUENCER_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB_DIR   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(SEQUENCER_DIR)/../../rtl/sequencer.sv
export SDC_FILE           = $(SEQUENCER_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# The slow and fast views are the nearest to the ss_cold and ff_hot corners of
# the tester supply (1.62 V at -40 C, 1.98 V at 85 C).
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Floorplan
# 30% utilisation gives a die of about 71 um square.
export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2

# Hold is repaired to 0.1 ns, so the final timing keeps a margin at the fast
# corner after extraction.
export HOLD_SLACK_MARGIN  = 0.1
