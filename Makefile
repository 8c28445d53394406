CONFIG := signoff/gatxo.toml
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt

.PHONY: all system tt test pytest signoff corners clean

# the whole circuit with its search logic, at the typical corner
all: system

system:
	signoff sim $(CONFIG) system --corner $(CORNER)

# every bench at one corner
tt:
	for bench in negres settle trip duty dac system biasloop powerup model jitter; do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@mkdir -p build
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
