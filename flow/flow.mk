# hc_sequencer and hc_sleepctl through the kit's stock OpenROAD flow

SEQUENCER_NETLIST := build/sequencer/hc_sequencer_routed.sp
SLEEPCTL_NETLIST := build/sequencer/hc_sleepctl_routed.sp
SEQUENCER_INPUTS := rtl/hc_sequencer.sv rtl/hc_sleepctl.sv flow/config.mk flow/sleepctl.mk \
                    flow/hc_sequencer.sdc flow/hc_sleepctl.sdc \
                    flow/sequencer_flow.py flow/routed_spice.py flow/flow.mk

.PHONY: sequencer

sequencer: $(SEQUENCER_NETLIST)

# One run of the flow script writes both netlists
$(SEQUENCER_NETLIST) $(SLEEPCTL_NETLIST) &: $(SEQUENCER_INPUTS)
	@mkdir -p build/sequencer
	SIGNOFF_DIR= python3 flow/sequencer_flow.py
	cp build/flow/hc_sequencer_routed.sp $(SEQUENCER_NETLIST)
	cp build/flow/hc_sleepctl_routed.sp $(SLEEPCTL_NETLIST)
