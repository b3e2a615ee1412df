# ORFS configuration of hc_sleepctl, read from the work folder that
# flow/sequencer_flow.py fills, as flow/config.mk is for hc_sequencer

HERE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PDK_ROOT ?= /opt/pdk
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = hc_sleepctl
export DESIGN_NICKNAME = hc_sleepctl
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(HERE)hc_sleepctl.sv
export SDC_FILE = $(HERE)hc_sleepctl.sdc
export HC_SDC_FILE = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The smallest die that takes the sequencer's power grid (one TopMetal1
# stripe), on the site grid
export DIE_AREA = 0 0 30.72 30.24
export CORE_AREA = 4.80 4.62 25.92 25.62
export PLACE_DENSITY = 0.60
export PDN_TCL = $(HERE)pdn.tcl
export MAKE_TRACKS = $(HERE)tracks.tcl
export FASTROUTE_TCL = $(HERE)fastroute.tcl
export LAYER_PARASITICS_FILE = $(HERE)stage.tcl

# Three flops on CLK: one small buffer is all the tree they need, and every
# cell here leaks through sleep
export CTS_ARGS = -repair_clock_nets -clk_nets clk -dont_use_dummy_load -buf_list "sg13g2_buf_1"
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HERE)post_cts.tcl
export DONT_BUFFER_PORTS = 1

# repair
# As in the sequencer, hold repair takes only the smallest delay cell
export DONT_USE_CELLS = sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1
export HOLD_SLACK_MARGIN = 0.0
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# route and fill
export OR_SEED = 7
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
