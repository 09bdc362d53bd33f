# ORFS configuration of the start-up logic, ihp-sg13g2
# flow/run.py passes AGOLA_ROOT (the project tree) and WORK_HOME (its output folder).
export DESIGN_NAME = agola_startup
export DESIGN_NICKNAME = agola_startup
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(AGOLA_ROOT)/rtl/agola_startup.sv
export SDC_FILE = $(AGOLA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The code table is read by $readmemh at elaboration, so synthesis takes it from the tree by
# its absolute path, quoted once more because slang reads the -G value as an expression.
export VERILOG_TOP_PARAMS = TABLE "\"$(AGOLA_ROOT)/rtl/code_table.txt\""

# Liberty of the kit, the same files that flow/sta.tcl reads
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# Area mapping: at these clock periods it leaves fewer cells and far shorter routing.
export ABC_AREA = 1

# floorplan and placement
# The core must stay wider than the platform's TopMetal1 and TopMetal2 straps (40 um with a
# 13.6 um offset), which the 144 cells of a table that gives one word everywhere do not reach at
# 25% or 20%.
export CORE_UTILIZATION = 15
export PLACE_DENSITY = 0.45
export MAKE_TRACKS = $(AGOLA_ROOT)/flow/make_tracks.tcl
export PRE_FLOORPLAN_TCL = $(AGOLA_ROOT)/flow/keep.tcl
export POST_FLOORPLAN_TCL = $(AGOLA_ROOT)/flow/release.tcl

# Clock tree. Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# routing
export FASTROUTE_TCL = $(AGOLA_ROOT)/flow/fastroute.tcl

# fill, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
