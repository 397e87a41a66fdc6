# naplock_logic on the stock ORFS flow for asap7
export PLATFORM         = asap7
export DESIGN_NAME      = naplock_logic
export DESIGN_NICKNAME  = naplock

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES    = $(sort $(wildcard $(NAPLOCK_ROOT)/rtl/*.sv))
export SDC_FILE         = $(NAPLOCK_ROOT)/flow/constraint.sdc

# Synthesis maps to the slow library, and repair sees both corners. LVT cells
# are allowed because the frequency meter's paths miss 400 MHz at the slow
# corner with RVT alone.
export CORNER           = WC
export ASAP7_USE_VT     = RVT LVT
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.45

# repair
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20
export SKIP_LAST_GASP     = 1
export SKIP_REPORT_METRICS = 1
