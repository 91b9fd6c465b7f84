export DESIGN_NAME = akela_seq
export PLATFORM    = ihp-sg13g2

SEQ_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB   = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export VERILOG_FILES = $(SEQ_ROOT)/rtl/akela_seq.sv
export SDC_FILE      = $(SEQ_ROOT)/flow/akela_seq.sdc

# TIMING CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# FLOORPLAN
# the stock power grid needs more width than a 30 % core gives this block
export CORE_UTILIZATION = 10
export MAKE_TRACKS      = $(SEQ_ROOT)/flow/make_tracks.tcl

# CLOCK TREE
# the kit's Liberty allows a fanout of 8, on clock nets too
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# ROUTING
export FASTROUTE_TCL = $(SEQ_ROOT)/flow/fastroute.tcl

# decap cells placed before detailed routing break its rules; plain fill only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
