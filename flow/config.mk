# emejit_ctrl through ORFS on ihp-sg13g2 (flow/run.sh sets FLOW_ROOT and FLOW_NETLIST)
export DESIGN_NAME     = emejit_ctrl
export DESIGN_NICKNAME = emejit_ctrl
export PLATFORM        = ihp-sg13g2

# The gate-level netlist that the transistor benches simulate (make netlist), written as
# Verilog by flow/run.sh: the flow places it instead of synthesising the RTL again.
export VERILOG_FILES       = $(FLOW_NETLIST)
export SYNTH_NETLIST_FILES = $(FLOW_NETLIST)
export SDC_FILE            = $(FLOW_ROOT)/flow/constraint.sdc

# Timing repair at both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan: the logic is about 25 cells, but the platform's power grid needs a core at
# least 54 um wide for its TopMetal2 straps, so the core is set by the grid.
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 20 20 80 80
export PLACE_DENSITY = 0.6

# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and a lighter layer adjustment for global routing
export MAKE_TRACKS   = $(FLOW_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_ROOT)/flow/fastroute.tcl

# Decap cells placed after detailed routing leave DRC errors: fill with fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
