# bistable-drift-bench

PYTHON ?= python3
CONFIG ?= configs/sky130hd_tt.toml
CI_CONFIG ?= configs/ci.toml
WORKERS ?= 0
RELEASE_LIB ?= doc/samples/bistable_tt.lib
RELEASE_ORDERS ?= doc/samples/bistable_tt.orders.json
SIGNOFF_CSV ?= build/signoff/bistable/models/reference.tt.csv

.PHONY: install netlists library ci-library check test bench refine sample clean

install:
	$(PYTHON) -m pip install --quiet -e ".[test]"

netlists: install
	bistable netlist $(CONFIG)

# the release library: the CI sample's points first, then every other point of every committed grid; the
# sample's points are simulated without reading the probe cache, so that the tie compares two fresh runs
library: netlists
	bistable characterise $(CONFIG) --workers $(WORKERS) --fresh-sample
	bistable liberty $(CONFIG)
	bistable characterise $(CI_CONFIG) --workers $(WORKERS) --fresh-sample
	bistable liberty $(CI_CONFIG)
	bistable tie $(CONFIG) --release build/lib/tt/bistable_tt.lib --report build/reports/tie_build.txt

# the CI sample alone, which is all that CI characterises
ci-library: netlists
	bistable characterise $(CI_CONFIG) --workers $(WORKERS)
	bistable liberty $(CI_CONFIG)

# the store tests read the CI sample's own results
test: ci-library
	$(PYTHON) -m pytest -ra

# every step runs, and the target fails if any of them failed; the gates judge the committed release library
check: ci-library
	@status=0; \
	for step in \
	    "$(PYTHON) -m pytest -ra" \
	    "signoff run signoff/ci.toml" \
	    "signoff run signoff/bistable.toml" \
	    "bistable tie $(CONFIG) --release $(RELEASE_LIB)" \
	    "bistable drift $(CI_CONFIG) --store-only" \
	    "bistable kitcompare $(CONFIG) --csv $(SIGNOFF_CSV) --lib $(RELEASE_LIB)" \
	    "bistable unseen $(CONFIG) --lib $(RELEASE_LIB) --workers $(WORKERS)" \
	    "bistable crosscheck $(CONFIG) --lib $(RELEASE_LIB) --orders $(RELEASE_ORDERS)" \
	    "bistable paths $(CONFIG) --lib $(RELEASE_LIB)" \
	    "bistable synth $(CONFIG) --lib $(RELEASE_LIB)"; do \
	  echo "=== $$step"; \
	  started=$$(date +%s); \
	  if $$step; then result=passed; else result=FAILED; status=1; fi; \
	  echo "=== $$result in $$(( $$(date +%s) - started )) s: $$step"; \
	done; \
	echo "=== signoff/pending"; cat signoff/pending; \
	exit $$status

# commit both libraries with their provenance records after `make library`
sample:
	mkdir -p doc/samples
	cp build/lib/tt/bistable_tt.lib build/lib/tt/bistable_tt.provenance.json doc/samples/
	cp build/lib/ci/bistable_ci.lib build/lib/ci/bistable_ci.provenance.json doc/samples/
	$(PYTHON) -c "from bistable import config, store; store.write_orders(config.load('$(CONFIG)'), '$(RELEASE_ORDERS)')"
	$(PYTHON) -c "from bistable import paths; paths.write_samples('doc/samples/bistable_tt.lib', 'doc/samples')"

bench: install
	bistable bench $(CONFIG) --workers $(WORKERS)

refine: install
	bistable refine $(CONFIG) --workers $(WORKERS)

clean:
	rm -rf build
