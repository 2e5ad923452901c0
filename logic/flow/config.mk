LIARRA_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIARRA_ROOT := $(abspath $(LIARRA_FLOW)/../..)

export DESIGN_NAME = liarra_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LIARRA_ROOT)/rtl/liarra_logic.sv
export SDC_FILE = $(LIARRA_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# area before speed: the clocks are slow and leakage scales with cell area
export ABC_AREA = 1

# slow and fast corners in every repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.45

# tracks on the cell grid, which the platform's miss
export MAKE_TRACKS = $(LIARRA_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(LIARRA_FLOW)/fastroute.tcl

# Liberty allows a fanout of 8, on clock nets too. Small clock buffers
# keep the tree's leakage down, because the clocks are slow and the tree
# would otherwise be built of sg13g2_buf_16.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

# No decap cells: they leak about 0.05 uA per 1000 um2 at 1.2 V, which
# the supply-current budget cannot carry.
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
