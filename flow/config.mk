export DESIGN_NAME = alap_ctrl
export PLATFORM    = ihp-sg13g2

flow_dir := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(flow_dir)/../logic/alap_ctrl.sv
export SDC_FILE           = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# the kit's Liberty is a newer revision than the platform's copy, and it is the one the project
# synthesises and simulates with, so synthesis and both corners read it
kit_liberty := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(kit_liberty)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(kit_liberty)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES         = $(kit_liberty)/sg13g2_stdcell_typ_1p20V_25C.lib

# timing
export HOLD_SLACK_MARGIN     = 0.1
export POST_FINAL_REPORT_TCL = $(flow_dir)/corner_slack.tcl

# floorplan
# the platform's power ring needs a core of at least 100 um, 20 um inside the die
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

# clock tree
# the kit's fanout limit of 8 binds the clock tree's leaves and root too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
# the platform's tracks miss the cells' pin grid, so Metal1 to Metal5 get the site's pitches
export MAKE_TRACKS   = $(flow_dir)/make_tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl
# the router stops after 64 passes, clean or not, and its count of violations is kept
export DETAILED_ROUTE_END_ITERATION = 64

# decap cells break the kit's Metal1 spacing rule, so only fill cells are placed
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
export OR_SEED   = 1
