# latos_cal through the stock OpenROAD-flow-scripts flow on ihp-sg13g2.
# Run by flow/latos_flow.py, which sets LATOS_ROOT (the project's root) and WORK_HOME (under build/).
export DESIGN_NAME     = latos_cal
export DESIGN_NICKNAME = latos_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(LATOS_ROOT)/rtl/latos_cal.sv
export SDC_FILE      = $(LATOS_ROOT)/flow/constraint.sdc
# the same SDC, read again after the clock tree (SDC_FILE is unset by then)
export LATOS_SDC     = $(LATOS_ROOT)/flow/constraint.sdc

# packed struct and typedef enum: the slang frontend (read_slang, built into this Yosys)
export SYNTH_HDL_FRONTEND = slang

# two cores at most
export NUM_CORES = 2

# small floorplan, low utilisation
export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.50

# repair at both corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# the flow's CTS repair is replaced by flow/post_cts.tcl, after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LATOS_ROOT)/flow/post_cts.tcl

# Liberty's fanout limit of 8 binds the clock tree
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# tracks on the cells' grid, and the global router's layer adjustment
export MAKE_TRACKS   = $(LATOS_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(LATOS_ROOT)/flow/fastroute.tcl

# fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
