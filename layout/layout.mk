# Drawn core: layout/hc_core.tcl writes the Magic cells and GDS under build/layout

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := hc_bitcell hc_precharge hc_tap hc_core

# Leaf netlists that signoff/hc_core.toml reads: the LVS reference and the
# next stage that loads the bitlines in the coresplit bench
CORE_NETLISTS := $(foreach cell,hc_bitcell hc_precharge hc_colmux hc_writedrv hc_senseamp,build/cells/$(cell).spice)

# The extracted core with the rows that the pattern, access and power benches
# do not address reduced to loads. signoff extract refuses a core that fails
# LVS, so this is not part of layout, which the layout fault builds.
CORE_LOADS := build/extracted/hc_core_loads.spice

.PHONY: layout

layout: build/layout/hc_core.mag $(CORE_NETLISTS)

$(CORE_LOADS): build/layout/hc_core.mag $(CORE_NETLISTS) signoff/hc_core.toml benches/core_loads.py benches/stimulus.py | $(VENV)/ready
	signoff extract signoff/hc_core.toml hc_core
	$(PYTHON) benches/core_loads.py build/extracted/hc_core.spice $@

# Magic drops the rest of the script at a Tcl error and still exits 0, so old
# views are removed first and every cell must be written again.
build/layout/hc_core.mag: layout/hc_core.tcl
	@mkdir -p build/layout
	rm -f $(LAYOUT_CELLS:%=build/layout/%.mag) build/layout/hc_core.gds
	$(MAGIC) $< < /dev/null > build/layout/magic.log 2>&1
	@for cell in $(LAYOUT_CELLS); do \
	  test -s build/layout/$$cell.mag || { echo "Magic wrote no $$cell"; tail -20 build/layout/magic.log; exit 1; }; \
	done
	@test -s build/layout/hc_core.gds || { echo "Magic wrote no hc_core.gds"; exit 1; }
