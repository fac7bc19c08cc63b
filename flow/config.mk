# blu_ctrl through OpenROAD-flow-scripts on asap7 (read by flow/flow.py, which sets BLU_ROOT).
export PLATFORM            = asap7
export DESIGN_NAME         = blu_ctrl
export DESIGN_NICKNAME     = blu_ctrl
export VERILOG_FILES       = $(sort $(wildcard $(BLU_ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(BLU_ROOT)/rtl
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(BLU_ROOT)/flow/blu_ctrl.sdc

# synthesis at the slow corner; timing repaired and reported at slow and fast
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)
# typical, for the power report alone (flow/power.tcl, run with CORNERS = typ)
export TYP_LIB_FILES       = $(TC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN   = 20
export SETUP_SLACK_MARGIN  = 20

# floorplan
export CORE_UTILIZATION    = 40
export CORE_ASPECT_RATIO   = 1
export CORE_MARGIN         = 2
export PLACE_DENSITY       = 0.60
# One free site each side of every cell: the router's pin access, run in global and in detailed routing,
# searched each row's abutting cells together and took 70-90 s of CPU each time; with the gap, 20-25 s.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
# Signals on M2-M5 (the kit's flow offers M2-M7): M6 and M7 carried 12 um of 8300. The router's passes took
# as long either way (doc/flow.md).
export MAX_ROUTING_LAYER   = M5
# Global routing offers 20 % of M2 (flow/fastroute.tcl; the kit's file offers 75 % of every layer).
export FASTROUTE_TCL       = $(BLU_ROOT)/flow/fastroute.tcl
# The flow's own detailed-route arguments, with -no_pin_access: the router takes the access points that
# global routing's pin access stored in the database instead of searching them a second time.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
# Two threads for the detailed router alone (flow/route.tcl): its passes route the same wires with one or two
# ("The logic's OpenROAD flow", second round).
export PRE_DETAIL_ROUTE_TCL = $(BLU_ROOT)/flow/route.tcl

# No half-adder cells from synthesis's adder map. The kit's HAxp5 is on the platform's dont-use list, yet
# the map placed it; its output SN has timing arcs from its other output CON, and this OpenROAD's hold
# repair took SN for a load of CON's net and aborted (ODB-1200; the open OpenROAD report "repair_timing hold
# repair crashes with ODB-1200 InsertBufferBeforeLoads due to stale load pin / net mismatch").
# Adders then map to ordinary gates.
export ADDER_MAP_FILE =
