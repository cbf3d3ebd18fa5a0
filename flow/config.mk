# the conversion logic on sg13g2_stdcell, made by flow/run.tcl with DESIGN_CONFIG set to this file

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = snocycle_control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/snocycle_control.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timed and repaired at both extremes of the stdcell Liberty: slow 1.08 V 125 C, fast 1.32 V -40 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# a core of about 100 um for the power ring, 20 um or more inside the die, on the site grid
# (0.48 um) and the row grid (3.78 um)
export DIE_AREA = 0 0 148.8 147.42
export CORE_AREA = 24 22.68 124.8 124.74
export PLACE_DENSITY = 0.7
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# every port gets an sg13g2_buf_2, whose output stage the benches drive each request with
# (benches/drivers.inc): the default sg13g2_buf_1 discharges an early channel's level shifter more
# slowly, and the phase bench then gave 0.69 ns of early lead at ff_cold against 0.7
export BUFFER_PORTS_ARGS = -buffer_cell sg13g2_buf_2

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill cells alone: decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1

# per-corner slack, request arrivals and a timing file for the gate-level run
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/report.tcl
