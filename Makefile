VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF := signoff

export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHONPATH := $(CURDIR)

CELLS := rppd_array cmim_array wien_core driver_pair wien_bridge trim_rom
LAYOUTS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
VIEWS := cavlet/veriloga.py cavlet/cace_results.py cavlet/datasheet.py cavlet/lef.py
GENERATORS := scripts/build_layout.py $(filter-out $(VIEWS),$(wildcard cavlet/*.py cavlet/rom/*.py)) cavlet/rom/contents.txt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MODEL := build/veriloga/wien_bridge
DATASHEET := build/datasheet/wien_bridge.md

.PHONY: all build layouts test check-rings check-arrays check-mirror pending plot trim-breakdown datasheet datasheet-page

all: build $(VENV)/installed
	$(SIGNOFF) run signoff/wien_bridge.toml

build: layouts $(MODEL).osdi build/lef/wien_bridge.lef $(DATASHEET)

# Layouts and netlists only. The faults that break a layout build this, because
# signoff extract refuses a cell that fails LVS, and the model needs it.
layouts: $(LAYOUTS) $(NETLISTS)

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

# The ROM's schematic takes the array from the contents file through the symbol of rom_array
build/netlist/trim_rom.spice: build/netlist/rom_array.spice $(wildcard xschem/rom_*.sch xschem/rom_*.sym)

build/netlist/rom_array.spice: cavlet/rom/contents.txt cavlet/rom/contents.py scripts/write_rom_array.py $(VENV)/installed
	$(PYTHON) scripts/write_rom_array.py cavlet/rom/contents.txt $@

# Extracted netlists, for the Verilog-A model and the CACE testbenches
build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice
	$(SIGNOFF) extract signoff/wien_bridge.toml $*

# The Verilog-A model, from the extracted core and the committed lag table
$(MODEL).va: build/extracted/wien_core.spice benches/drive_lag.toml cavlet/veriloga.py cavlet/bridge_model.py \
		cavlet/sensor_phase.py cavlet/spice.py $(VENV)/installed
	$(PYTHON) -m cavlet.veriloga build/extracted/wien_core.spice benches/drive_lag.toml $@

# OpenVAF's default optimisation took 69 s for this file and ran the va deck no
# faster, so we compile without it. Its default target is the host's own CPU, so we
# name a generic one.
$(MODEL).osdi: $(MODEL).va
	openvaf --opt_lvl 0 --target_cpu generic $< --output $@

# The LEF abstract of the block. Magic runs in a scratch folder, since it may leave
# files in the folder it starts in.
build/lef/wien_bridge.lef: build/gds/wien_bridge.gds scripts/write_lef.tcl
	mkdir -p build/lef/magic
	cd build/lef/magic && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		$(CURDIR)/scripts/write_lef.tcl </dev/null >magic.log 2>&1 || { cat magic.log >&2; exit 1; }

# The datasheet page, rendered from the committed results alone. make build renders
# it into build/datasheet, where [[rebuilt]] holds the committed page and plots to it.
DATASHEET_SOURCES := $(wildcard cavlet/*.py cavlet/rom/*.py cavlet/templates/*.j2) \
	$(wildcard doc/datasheet/cace/*.csv doc/datasheet/signoff/*.csv signoff/*.toml) signoff/pending \
	views/lef/wien_bridge.lef xschem/wien_bridge.sym xschem/trim_rom.sym cavlet/rom/contents.txt \
	benches/sweep_curvature.toml benches/drive_lag.toml benches/read.sp

$(DATASHEET): $(DATASHEET_SOURCES) $(VENV)/installed
	$(PYTHON) -m cavlet.datasheet render build/datasheet

datasheet-page: $(VENV)/installed
	$(PYTHON) -m cavlet.datasheet render doc/datasheet

# The whole datasheet again: the CACE grid over corners, temperature and supply, the
# specification rows of both configurations, and the ROM's address timing, each stored
# in doc/datasheet with the run that made it, and then the page. The results are
# stored even when a figure fails, so that the failure is committed with its run, and
# the target then fails.
JOBS ?= $(shell nproc)

EXTRACTED := $(addprefix build/extracted/,wien_core.spice driver_pair.spice wien_bridge.spice)

datasheet: build $(EXTRACTED) $(VENV)/installed
	status=0; version="$$($(SIGNOFF) --version)"; \
	scripts/cace.sh -j $(JOBS) --max-runs 3 || status=$$?; \
	$(PYTHON) -m cavlet.cace_results cace/wien_bridge.yaml build/cace/runs doc/datasheet/cace || status=1; \
	for config in wien_bridge trim_rom; do \
	$(SIGNOFF) run signoff/$$config.toml --only spec || status=1; \
	$(PYTHON) -m cavlet.datasheet store-values build/signoff/$$config "signoff run signoff/$$config.toml --only spec" "$$version" \
		doc/datasheet/signoff/$$config.csv || status=1; done; \
	$(SIGNOFF) sim signoff/trim_rom.toml address_timing || status=1; \
	$(PYTHON) -m cavlet.datasheet store-timing build/signoff/trim_rom.sim.address_timing "signoff sim signoff/trim_rom.toml address_timing" \
		"$$version" doc/datasheet/signoff/trim_rom_address_timing.csv || status=1; \
	$(PYTHON) -m cavlet.datasheet render doc/datasheet || status=1; \
	exit $$status

# The phase plot of doc/bridge_model.md, from a fresh sweep at every corner
plot: build $(VENV)/installed
	$(SIGNOFF) sim signoff/wien_bridge.toml sweep
	$(PYTHON) scripts/plot_sweep.py build/signoff/wien_bridge.sim.sweep/spec/sweep doc/sweep_phase.png

# The breakdown of trim.error_k in the design notes "Monte Carlo temperature study
# and trim". The tt run of the trim bench leaves signoff's header and the extracted
# core, and each draw reruns the bench on them with one statistic of the kit drawn
# alone. A draw that moves nothing is refused by the bench, and the loop goes on.
TRIM_RUN := build/signoff/wien_bridge.sim.trim/spec/trim/tt
DRAWS := all process mismatch resistor_mismatch capacitor_mismatch rsh_rppd cap_carea res_area res_rpara cap_cpara

trim-breakdown: build $(VENV)/installed
	$(SIGNOFF) sim signoff/wien_bridge.toml trim --corner tt
	for draw in $(DRAWS); do \
	rm -rf build/trim_breakdown/$$draw; mkdir -p build/trim_breakdown/$$draw; \
	SIGNOFF_DIR=build/trim_breakdown/$$draw SIGNOFF_HEADER=$(TRIM_RUN)/header.spice \
	SIGNOFF_NETLIST=$(TRIM_RUN)/cells.spice SIGNOFF_VDD=3.3 SIGNOFF_TEMP=27 SIGNOFF_CORNER=tt \
	$(PYTHON) benches/trim.py --draw $$draw > build/trim_breakdown/$$draw.out 2>&1 \
	&& echo "$$draw: $$(grep -h '^sigma_\|^correlation\|^gradient\|^error' build/trim_breakdown/$$draw.out | tr '\n' ' ')" \
	|| echo "$$draw: $$(tail -1 build/trim_breakdown/$$draw.out)"; done

check-rings: build/gds/rppd_array.gds $(VENV)/installed
	$(PYTHON) -m cavlet.checks.rings build/gds/rppd_array.gds rppd_array

# Both arrays are checked even when the first one fails.
check-arrays: build/gds/rppd_array.gds build/gds/cmim_array.gds $(VENV)/installed
	status=0; for cell in rppd_array cmim_array; do \
	$(PYTHON) -m cavlet.checks.centroid build/gds/$$cell.gds $$cell || status=1; done; exit $$status

# The drawn block against its mirror image about its vertical axis
check-mirror: build/gds/wien_bridge.gds $(VENV)/installed
	$(PYTHON) -m cavlet.checks.mirror build/gds/wien_bridge.gds

# Every configuration is signed off once, and all of them run even when one fails.
test: build $(VENV)/installed
	$(PYTHON) -m pytest -q
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "open items in signoff/pending:"
	@grep -v '^[[:space:]]*$$' signoff/pending
