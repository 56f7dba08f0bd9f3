# tm_ctrl through the stock OpenROAD flow on ihp-sg13g2 (logic/run_flow.sh sets the paths).
export DESIGN_NAME = tm_ctrl
export DESIGN_NICKNAME = tm_ctrl
export PLATFORM = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(TM_ROOT)/rtl/tm_ctrl.sv
export SDC_FILE = $(TM_ROOT)/logic/flow/constraint.sdc
# The power ring wants a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.35
# Slow and fast corners repaired together, with a hold margin.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export USE_FILL = 1
export OR_SEED = 42
