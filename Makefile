VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF := signoff

export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHONPATH := $(CURDIR)

CELLS := rppd_array cmim_array wien_core driver_pair wien_bridge
LAYOUTS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
GENERATORS := scripts/build_layout.py $(wildcard cavlet/*.py)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test check-rings check-arrays pending plot

all: build $(VENV)/installed
	$(SIGNOFF) run signoff/wien_bridge.toml

build: $(LAYOUTS) $(NETLISTS)

$(VENV)/installed: pyproject.toml
	python3.11 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# The kit's PCell library writes its preprocessed modules into the temporary folder
# and deletes them again, so each build gets a folder of its own. With a shared
# /tmp, two builds that start together (as signoff's fault copies do) break each other.
build/gds/%.gds: $(GENERATORS)
	mkdir -p build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* klayout -zz -rd cell=$* -rd output=$@ -r scripts/build_layout.py

build/netlist/%.spice: xschem/%.sch xschem/xschemrc scripts/netlist.sh
	scripts/netlist.sh $* $@

# The phase plot of doc/bridge_model.md, from a fresh sweep at every corner
plot: build $(VENV)/installed
	$(SIGNOFF) sim signoff/wien_bridge.toml sweep
	$(PYTHON) scripts/plot_sweep.py build/signoff/wien_bridge.sim.sweep/spec/sweep doc/sweep_phase.png

check-rings: build/gds/rppd_array.gds $(VENV)/installed
	$(PYTHON) -m cavlet.checks.rings build/gds/rppd_array.gds rppd_array

# Both arrays are checked even when the first one fails.
check-arrays: build/gds/rppd_array.gds build/gds/cmim_array.gds $(VENV)/installed
	status=0; for cell in rppd_array cmim_array; do \
	$(PYTHON) -m cavlet.checks.centroid build/gds/$$cell.gds $$cell || status=1; done; exit $$status

# Every configuration is signed off once, and all of them run even when one fails.
test: build $(VENV)/installed
	$(PYTHON) -m pytest -q
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "open items in signoff/pending:"
	@grep -v '^[[:space:]]*$$' signoff/pending
