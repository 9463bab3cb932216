# cal_sar through the stock ORFS flow on sg13g2_stdcell
export DESIGN_NAME = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(QUOLNA_ROOT)/rtl/cal_sar.sv
export SDC_FILE = $(QUOLNA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The power ring needs a core of at least 100 um, placed 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.30

# Both Liberty corners are repaired, with some hold margin for the 5 % derate
# that the sign-off timing applies afterwards.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2

# The cells' fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break M1.b, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Tracks on the cells' own grid
export MAKE_TRACKS = $(QUOLNA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(QUOLNA_ROOT)/flow/fastroute.tcl
