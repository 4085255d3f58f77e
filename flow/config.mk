# Jerlo sequencer on sg13g2_stdcell

export DESIGN_NAME = jerlo_seq
export DESIGN_NICKNAME = jerlo_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(JERLO_ROOT)/rtl/jerlo_seq.sv
export SDC_FILE = $(JERLO_ROOT)/flow/constraint.sdc
export JERLO_SDC = $(JERLO_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(JERLO_ROOT)/flow/post_cts.tcl

# Keep the clock tree within the Liberty fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route on the cell grid
export MAKE_TRACKS = $(JERLO_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(JERLO_ROOT)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
