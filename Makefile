# bistable-drift-bench

PYTHON ?= python3
CONFIG ?= configs/sky130hd_tt.toml
CI_CONFIG ?= configs/ci.toml
WORKERS ?= 0
SIGNOFF_CSV ?= build/signoff/bistable/models/reference.tt.csv

.PHONY: install library check test bench refine sample clean

install:
	$(PYTHON) -m pip install --quiet -e ".[test]"

library: install
	bistable netlist $(CONFIG)
	bistable characterise $(CONFIG) --workers $(WORKERS)
	bistable liberty $(CONFIG)
	bistable liberty $(CI_CONFIG)

test: install
	$(PYTHON) -m pytest -ra

# every step runs, and the target fails if any of them failed
check: library
	@status=0; \
	for step in \
	    "$(PYTHON) -m pytest -ra" \
	    "signoff run signoff/ci.toml" \
	    "signoff run signoff/bistable.toml" \
	    "bistable kitcompare $(CONFIG) --csv $(SIGNOFF_CSV)" \
	    "bistable unseen $(CONFIG) --workers $(WORKERS)" \
	    "bistable crosscheck $(CI_CONFIG)" \
	    "bistable paths $(CI_CONFIG)" \
	    "bistable synth $(CI_CONFIG)"; do \
	  echo "=== $$step"; \
	  if $$step; then echo "=== passed: $$step"; else echo "=== FAILED: $$step"; status=1; fi; \
	done; \
	echo "=== signoff/pending"; cat signoff/pending; \
	exit $$status

# the committed sample that signoff's rebuilt check compares with the library just built
sample:
	mkdir -p doc/samples
	cp build/lib/tt/bistable_tt.lib doc/samples/bistable_tt.lib

bench: install
	bistable bench $(CI_CONFIG) --workers 2 0

refine: install
	bistable refine $(CONFIG) --workers $(WORKERS)

clean:
	rm -rf build
