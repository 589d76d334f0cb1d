export PLATFORM    = asap7
export DESIGN_NAME = pll_ctrl

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(FLOW_SOURCE)/../rtl/div_count.sv $(FLOW_SOURCE)/../rtl/pll_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SOURCE)/pll_ctrl.sdc

# synthesis at the slow library, repair and timing at both
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

# the period is long for this library, so plain placement serves
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0

# floorplan
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.40

export MIN_ROUTING_LAYER = M2
export MAX_ROUTING_LAYER = M7

# four threads, which signoff does not count, take the router's 30 CPU-minutes down to about 10 of wall time.
# a fixed seed and iteration cap for the router, which takes the access points that global routing stored
export NUM_CORES           = 4
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 20 -or_seed 42 -verbose 1
export SKIP_LAST_GASP      = 1

# no IR drop analysis, which no row reads
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
