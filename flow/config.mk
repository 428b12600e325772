export DESIGN_NAME = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM = ihp-sg13g2

LOGIC_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LOGIC_PROJECT_DIR := $(abspath $(LOGIC_FLOW_DIR)/..)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(LOGIC_PROJECT_DIR)/rtl/cal_sar.sv $(LOGIC_PROJECT_DIR)/rtl/clock_gate.sv
export SDC_FILE = $(LOGIC_FLOW_DIR)/constraint.sdc

# slow and fast corners, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# floorplan
export DIE_AREA = 0 0 130 130
export CORE_AREA = 20 20 110 110
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(LOGIC_FLOW_DIR)/make_tracks.tcl

# the library's fanout limit of 8 binds the clock tree leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the logic's leakage is most of the power-down current: the tree behind the
# clock gate is of the smallest buffer, which leaks 5.9 nA at ff and 85 C
# against 21 nA for sg13g2_buf_4, and the inputs take no buffers of their
# own. The outputs keep theirs: s_in and round are one flop, and without a
# buffer each the two ports are one net, which the flow's CDL cannot write
export CTS_BUF_LIST = sg13g2_buf_1
export BUFFER_PORTS_ARGS = -outputs

export FASTROUTE_TCL = $(LOGIC_FLOW_DIR)/fastroute.tcl

# decap cells placed as fill break the routed checks, so fill is plain
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
