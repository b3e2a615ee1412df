# Full-array march on transistors at tt, recorded outside CI; runs/march.md is committed

MARCH_JOBS ?= 8
MARCH_CHUNKS := $(foreach chunk,0 1 2 3 4 5 6 7 8,march_$(chunk))

.PHONY: march

# signoff sim exits 1 when a chunk fails, so its status is ignored and the
# record lists every failure. The record writer fails if a chunk has no result.
march: netlists layout $(VENV)/ready
	@mkdir -p build/march runs
	$(PYTHON) records/march.py build/march
	rm -rf build/march/sim
	-signoff sim records/march.toml $(MARCH_CHUNKS) --corner tt --out build/march/sim -j $(MARCH_JOBS)
	$(PYTHON) records/march_record.py build/march build/march/sim runs/march.md --jobs $(MARCH_JOBS)
