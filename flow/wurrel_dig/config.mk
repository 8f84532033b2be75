export PLATFORM    = asap7
export DESIGN_NAME = wurrel_dig

WURREL_ROOT = $(abspath $(dir $(DESIGN_CONFIG))../..)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(WURREL_ROOT)/rtl/*.sv))
export VERILOG_DEFINES    = -D WURREL_ASAP7
export SDC_FILE           = $(dir $(DESIGN_CONFIG))constraint.sdc

# CORNERS
# Synthesis maps at the slow corner, and every repair step sees both.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# CELLS
# The AND-OR, OR-AND and wide gates below sat at 0.6 to 6 of the detailed router's first-pass
# violations a cell, most of them end-of-line keep-out on M2 between pin accesses, against 0.04 to
# 0.3 for inverters, NANDs and NORs. Synthesis does without them for 1.6% more cells. The platform
# sets its own list after this file is read, so the whole list is given with override.
override DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* \
  AO221* AO222* AO32* OA211* OA222* OA33* OA22* OR4* OR5* AND5*
export DONT_USE_CELLS

# FLOORPLAN
# A smaller die shortens the wires that the detailed router searches. Its first two passes,
# which reroute every net of each tile that holds a violation, cost about 12% less than at 45%
# and 0.60, though the first leaves about 12% more violations.
export CORE_UTILIZATION = 60
export PLACE_DENSITY    = 0.70

# Inputs only: a buffer on clk_word_o would sit on the word clock's root net, and the tree
# builder then takes that net as built already and skips it (CTS-0105).
export BUFFER_PORTS_ARGS = -inputs

# REPAIR
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 20

# No repair after global routing: its estimates ran about 140 ps slower than the extracted
# routing at the slow corner, and chasing them cost 20 CPU minutes.
export SKIP_INCREMENTAL_REPAIR = 1

# REPORTS
# The bench times the routed design at each corner itself, so the flow's own timing and power
# reports after each step are not written.
export SKIP_REPORT_METRICS = 1

# ROUTE
export FASTROUTE_TCL = $(dir $(DESIGN_CONFIG))fastroute.tcl

# Global routing runs pin access and stores the access points, and the detailed router would
# run it again (about 4 CPU minutes on one thread), so it takes the stored points. The rest is
# the flow's own setting for asap7.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
