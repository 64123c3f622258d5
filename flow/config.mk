# ----------------------------------------------------------------------------
# config.mk    ORFS design configuration of the chopper clock core
# ----------------------------------------------------------------------------
# PROJECT_ROOT and FLOW_WORK come from flow/chopcore.sh.

export DESIGN_NAME      = sabinamp_chopcore
export DESIGN_NICKNAME  = sabinamp_chopcore
export PLATFORM         = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sabinamp_chopcore.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/sabinamp_chopcore.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
KIT_LIB                = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES       = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan and placement
# The stock grid's TopMetal1 straps need a core about 54 um wide, far more
# than the cells fill.
export DIE_AREA          = 0 0 95 95
export CORE_AREA         = 17.5 17.5 77.5 77.5
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.1

# The clk port must reach the clock gate alone. An input buffer on it would
# switch with pd high and draw crossbar current from the slow clk edges.
export DONT_BUFFER_PORTS = 1

# Clock tree, held to the kit's fanout limit of 8
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Tracks on the cells' grid, and the hooks
export MAKE_TRACKS        = $(FLOW_WORK)/tracks.tcl
export FASTROUTE_TCL      =
export ROUTING_LAYER_ADJUSTMENT = 0.3
export PRE_FLOORPLAN_TCL  = $(FLOW_WORK)/preserve.tcl

# Fill without decap cells, which would add leakage in power-down
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
