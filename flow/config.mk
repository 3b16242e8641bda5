# jt_logic on asap7

export PLATFORM        = asap7
export DESIGN_NAME     = jt_logic

JABTICK_FLOW          := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export VERILOG_FILES   = $(sort $(wildcard $(JABTICK_FLOW)/../rtl/*.sv))
export SDC_FILE        = $(JABTICK_FLOW)/jt_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Keep several adder and multiplier structures for the resizer to swap between, because the multiply of
# jt_accum, which has one clk_div period, and the gain update of jt_lms, which starts on the falling edge,
# are the longest paths at the slow corner
export SYNTH_WRAPPED_OPERATORS = 1
export SYNTH_WRAPPED_MULTIPLIERS = BOOTH,BASE
export SYNTH_WRAPPED_ADDERS = KOGGE_STONE,HAN_CARLSON,SKLANSKY,BRENT_KUNG
export SWAP_ARITH_OPERATORS = 1
export OPENROAD_HIERARCHICAL = 1

# Let the resizer swap in low-threshold cells on critical paths
export ASAP7_USE_VT = RVT LVT SLVT

# Synthesise at the slow corner, then time and repair both ends
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# Floorplan and placement
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN     = 2
export PLACE_DENSITY   = 0.60

# Repair hold 20 ps past zero, in the library's ps, so that the fast corner keeps a margin after routing
export HOLD_SLACK_MARGIN = 20

# Let the detailed router reuse the access points that global routing computed and stored, which saves a
# second pin access of about 535 s of CPU (release run of 5daa3d4). The other arguments are the flow's
# defaults. With the access points reused, a run from the same global routing reached the same violation
# counts in every router pass and ended with none (flow by hand from commit 8f69340).
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
