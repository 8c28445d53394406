CONFIG := signoff/gatxo.toml
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt

.PHONY: all system tt test pytest signoff gds layout snapshots crossings trip-mismatch clean

# the whole circuit with its search logic, at the typical corner
all: system

system:
	signoff sim $(CONFIG) system --corner $(CORNER)

# every bench at one corner
tt:
	for bench in negres settle trip squarer duty dac hold system biasloop codestep powerup model jitter; do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

test: pytest signoff

# drawn cells; the kit's PCells write temporary files of fixed names in TMPDIR, so each script
# runs with a folder of its own (faults are built in parallel)
LAYOUTS := gatxo_dac gatxo_core

gds:
	@for cell in $(LAYOUTS); do \
		scratch=$$(mktemp -d) && TMPDIR=$$scratch python3 layout/$$cell.py && rm -rf $$scratch || exit 1; \
	done

# the benches simulate the extractions without their dummy transistors
layout: gds
	@for cell in $(LAYOUTS); do \
		signoff extract signoff/$$cell.toml > /dev/null || exit 1; \
		python3 layout/prune.py build/extracted/$$cell.spice build/pex/$$cell.spice || exit 1; \
	done

snapshots: layout
	python3 layout/snapshot.py $(LAYOUTS)

pytest:
	python3 -m pytest -q tests

# every configuration runs, and the target fails after them if any failed
signoff: layout
	@mkdir -p build
	@failed=""; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "signoff run $$config"; \
		signoff run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi

# each block's shortest bench at the crossings of the ranges, outside CI; results in build/crossings
CROSSING_CORNERS := ff_1p08v_70c ss_1p08v_70c ss_bcs_1p08v_0c ff_wcs_1p32v_70c
CROSSING_BENCHES := negres dac trip squarer hold powerup biasloop
crossings:
	@mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
		echo "$$bench $$corner"; \
	done; done | xargs -P 4 -L 1 sh -c 'signoff sim records/crossings.toml $$0 --corner $$1 --samples 0 \
		--out build/crossings/$$0-$$1 > build/crossings/$$0-$$1.log 2>&1; echo "$$0 $$1 exit $$?"' \
		| sort > build/crossings/summary.txt
	@cat build/crossings/summary.txt

# the trip over 20 mismatch samples at tt, outside CI; results in build/trip-mismatch
trip-mismatch:
	@mkdir -p build
	signoff sim records/trip_mismatch.toml trip --corner tt -j 3 --out build/trip-mismatch \
		2>&1 | tee build/trip-mismatch.log

clean:
	rm -rf build
