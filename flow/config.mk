export DESIGN_NAME = tm_counter
export DESIGN_NICKNAME = tm_counter
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/tm_counter.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 1400

# FLOORPLAN
# The power ring needs a core of about 100 um, placed 20 um or more inside the die.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 25 25 125 125
export PLACE_DENSITY = 0.35

# CORNERS
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# CLOCK TREE
# Liberty limits fanout to 8, and that binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTE AND FILL
# Decap cells break rule M1.b, so only plain fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1
