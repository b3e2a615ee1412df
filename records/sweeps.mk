# Transistor sweeps for the datasheet, recorded outside CI; the tables in runs/
# and the plots in doc/ are committed

SWEEPS := build/sweeps

.PHONY: sensestep leakagetemp butterfly datasheet-plots standbysplit clockskew

# signoff sim exits 1 when a row misses its limit, as read access does by
# design at the late sense steps, so its status is ignored. The table writer
# then marks every point that gave no value, and fails if there is one.
sensestep: netlists layout $(CORE_LOADS) $(SEQUENCER_NETLIST) $(VENV)/ready
	@mkdir -p $(SWEEPS) runs
	-signoff sim $(CONFIG) access --corner ss --at sense_step=2,3,4,5 --at temp=-20,100 --out $(SWEEPS)/sensestep -j 4
	$(PYTHON) records/sweep_table.py sensestep $(SWEEPS)/sensestep runs/sense_step.md

leakagetemp: netlists layout $(CORE_LOADS) $(SEQUENCER_NETLIST) $(VENV)/ready
	@mkdir -p $(SWEEPS) runs
	-signoff sim $(CONFIG) leakage --corner ff --at temp=-20,27,100 --out $(SWEEPS)/leakagetemp -j 3
	$(PYTHON) records/sweep_table.py leakagetemp $(SWEEPS)/leakagetemp runs/leakage_temperature.md

# Nominal cell, no mismatch; the forced sweeps stay in the run folders for the plot
butterfly: netlists $(CORE_LOADS) $(VENV)/ready
	@mkdir -p $(SWEEPS)
	signoff sim $(CONFIG) rnm --corner tt,fs --at vdd=1.08 --samples 0 --out $(SWEEPS)/butterfly -j 2

datasheet-plots: $(VENV)/ready
	$(PYTHON) doc/plots.py --sweeps $(SWEEPS) --out doc

# Standby current of each block at ff, 1.32 V, 100 C, awake with the clocks
# stopped and asleep, from the leakage bench's own run
standbysplit: netlists layout $(SEQUENCER_NETLIST) $(VENV)/ready
	@mkdir -p $(SWEEPS) runs
	signoff sim $(CONFIG) leakage --corner ff --out $(SWEEPS)/standby
	$(PYTHON) records/standby_split.py $(SWEEPS)/standby/spec/leakage/ff $(SWEEPS)/standby_split > $(SWEEPS)/standby_split.md
	{ echo "# Standby current of each block"; echo; \
	  echo "Written by \`make standbysplit\` (records/standby_split.py on the leakage run at ff, 1.32 V, 100 C;"; \
	  echo "extracted core, schematic periphery and power switches, routed sequencer and sleep control)."; \
	  echo; cat $(SWEEPS)/standby_split.md; } > runs/standby_split.md

# How far clk8 may lead or lag CLK at the pins, at the slow corner (1.08 V),
# which sets the lead, and the fast one (1.32 V), which sets the lag
clockskew: netlists $(SEQUENCER_NETLIST) $(VENV)/ready
	@mkdir -p $(SWEEPS) runs
	signoff sim records/clock_skew.toml clockskew --corner ss,ff --at temp=-20,100 --out $(SWEEPS)/clockskew -j 4
	$(PYTHON) records/clock_skew.py record $(SWEEPS)/clockskew/spec runs/clock_skew.md
