# hc_sequencer through the kit's stock OpenROAD flow

SEQUENCER_NETLIST := build/sequencer/hc_sequencer_routed.sp
SEQUENCER_INPUTS := rtl/hc_sequencer.sv flow/config.mk flow/hc_sequencer.sdc \
                    flow/sequencer_flow.py flow/routed_spice.py flow/flow.mk

.PHONY: sequencer

sequencer: $(SEQUENCER_NETLIST)

$(SEQUENCER_NETLIST): $(SEQUENCER_INPUTS)
	@mkdir -p build/sequencer
	SIGNOFF_DIR= python3 flow/sequencer_flow.py
	cp build/flow/hc_sequencer_routed.sp $@
