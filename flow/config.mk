# Busro calibration logic on ihp-sg13g2
BUSRO_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
BUSRO_ROOT := $(patsubst %/,%,$(dir $(BUSRO_FLOW)))
PDK_ROOT ?= /opt/pdk
BUSRO_LIBS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = busro_cal
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(BUSRO_ROOT)/rtl/busro_cal.sv
export SDC_FILE = $(BUSRO_FLOW)/busro_cal.sdc

# Repeated under a name of its own because the flow drops SDC_FILE after synthesis
export BUSRO_SDC = $(BUSRO_FLOW)/busro_cal.sdc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(BUSRO_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(BUSRO_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# The platform's tracks are off the cell grid, so pin access sees 687 distinct instances
# instead of 68 and takes several times as long. These follow the tech LEF pitches.
export MAKE_TRACKS = $(BUSRO_FLOW)/tracks.tcl

# Timing repair
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# The Liberty fanout limit of 8 holds on the clock nets as well, so the leaf clusters are
# kept at 8 sinks and the root is buffered along its length.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree in post_cts.tcl, once the port budgets count from the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BUSRO_FLOW)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(BUSRO_FLOW)/fastroute.tcl

# Filler cells, without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
