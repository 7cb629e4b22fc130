# ----------------------------------------------------------------------------
# config.mk -- OpenROAD flow settings for fq_ctrl
# ----------------------------------------------------------------------------
export DESIGN_NAME     = fq_ctrl
export DESIGN_NICKNAME = fq_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(PROJECT_ROOT)/rtl/fq_ctrl.sv
export SDC_FILE        = $(PROJECT_ROOT)/flow/fq_ctrl.sdc

# the power ring wants a core of 100 um or more
export DIE_AREA        = 0 0 140 140
export CORE_AREA       = 20 20 120 120
export PLACE_DENSITY   = 0.35

export CORNERS         = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SYNTH_ARGS      = -noabc

# decap cells break rule M1.b
export FILL_CELLS      = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL        = 1

# fanout limit of 8 binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
