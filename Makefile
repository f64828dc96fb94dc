# gossamer-charge views, tests and sign-off

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SWEEPS := spec/primitives_sky130.yaml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup views test signoff check check-rings check-decisions clean

all: views

# Set up the virtual environment
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

setup: $(VENV)/installed

views: $(VENV)/installed
	$(PY) -m gossamer_charge.views $(SWEEPS) --out build
	$(PY) -m gossamer_charge.blocks.comparator_layout cells/comparator.spice --out build
	$(PY) -m gossamer_charge.blocks.clock_generator spec/clock_sky130.yaml --layout --out build
	$(PY) -m gossamer_charge.blocks.switch_cells spec/switch_cells_sky130.yaml --out build

test: $(VENV)/installed
	$(PY) -m pytest -q

# Sign off every configuration, whole
signoff: views
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Check the guard ring of every layout that marks a guarded region
check-rings: views
	$(PY) -m gossamer_charge.measure.rings --skip-unmarked --require comparator build/gds/*.gds

# Compare the decision times given to the clock benches with the comparator row just measured
check-decisions: signoff
	$(PY) -m gossamer_charge.measure.clock --check-decisions build/signoff/modulator_sky130/spec/values.csv \
		--decision $$(sed -n 's/^decisions = "\([^"]*\)"/\1/p' signoff/modulator_sky130.toml)

check: views test check-rings signoff check-decisions
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
