export DESIGN_NAME = lusmac_learn
export DESIGN_NICKNAME = lusmac_learn
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LUSMAC_ROOT)/rtl/lusmac_learn.sv
export SDC_FILE = $(LUSMAC_ROOT)/flow/constraint.sdc
# SDC_FILE is unset after clock tree synthesis; post_cts.tcl reads the SDC under this name
export LUSMAC_SDC = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# the kit's Liberty; the flow repairs at both corners
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# core
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# timing repair after the tree, with the SDC read again (post_cts.tcl)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LUSMAC_ROOT)/flow/post_cts.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, lighter layer adjustment
export MAKE_TRACKS = $(LUSMAC_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(LUSMAC_ROOT)/flow/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export NUM_CORES = 2
