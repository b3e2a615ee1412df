# ORFS configuration of hc_sequencer, read from the work folder that
# flow/sequencer_flow.py fills (RTL, SDC and Tcl hooks beside this file)

HERE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PDK_ROOT ?= /opt/pdk
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = hc_sequencer
export DESIGN_NICKNAME = hc_sequencer
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(HERE)hc_sequencer.sv
export SDC_FILE = $(HERE)hc_sequencer.sdc
export HC_SDC_FILE = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# A plain grid (Metal1 rails, TopMetal1 stripes) instead of the stock ring,
# which needs a core of 100 um, keeps the wires and the clock tree short.
# Both corners sit on the site grid (0.48 x 0.42 um) so that the tracks fit
# the cells.
export DIE_AREA = 0 0 69.12 69.72
export CORE_AREA = 4.80 4.62 64.32 65.10
export PLACE_DENSITY = 0.60
export PDN_TCL = $(HERE)pdn.tcl
export MAKE_TRACKS = $(HERE)tracks.tcl
export FASTROUTE_TCL = $(HERE)fastroute.tcl

# write_sdc drops the derates and the clock slew limit, so every stage sets
# them again after loading its SDC, with the platform's wire RC.
export LAYER_PARASITICS_FILE = $(HERE)stage.tcl

# clock tree
# Only CLK gets a tree. clk8 reaches just the four step-register flops, so
# the clock generator's own driver serves them, and a tree of its own would
# burn a third of the sequencer's power at 1.6 GHz. Liberty allows a fanout
# of 8, on clock nets too, and CTS gives CLK four sg13g2_buf_4 leaves for its 18
# flops. The hook removes the root buffer that CTS puts in front of them, so
# the pin drives the leaves itself. A buf_8 tree of two levels drew 0.11 mW
# at tt on transistors and its insertion delay brought in 0.25 ns hold cells.
# sg13g2_buf_2 leaves miss the 80 ps clock slew at slow.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk \
                  -distance_between_buffers 60 -sink_clustering_size 8 \
                  -sink_clustering_max_diameter 30 -dont_use_dummy_load \
                  -buf_list "sg13g2_buf_4"

# The stock flow repairs timing after the tree before the clocks are
# propagated, so the hook reads the SDC again and repairs both corners.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HERE)post_cts.tcl

# Ports are not buffered: each control must drive hc_ctlbuf straight from its
# gate, and clk_d must reach the step register with nothing in series, since
# a port buffer adds 0.1 to 0.2 ns at slow on paths with less than that to
# spare. The block sits inside the macro, next to what drives and loads it.
export DONT_BUFFER_PORTS = 1

# repair
# Given every delay cell, hold repair placed sg13g2_dlygate4sd3_1 (0.25 ns
# at fast), although the zero-hold inputs need only 0.06 ns at fast and
# 0.12 ns at slow against one buffer of insertion delay. The smallest delay cell covers that and draws about 40% less a
# transition at tt.
export DONT_USE_CELLS = sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1
export HOLD_SLACK_MARGIN = 0.0
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# route and fill
export OR_SEED = 7
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
