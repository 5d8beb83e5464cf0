# 122 GHz source
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := build/venv
PDK_ROOT ?= /opt/pdk
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
export PDK_ROOT
PYTHON := $(VENV)/bin/python

.PHONY: main test setup pytest signoff detector-curve vce-table varactor-cv solver-checks results cost layout png core-wires extracted wired code-map

# whole circuit at the typical corner
main: setup layout extracted wired
	signoff sim signoff/vco122.toml top --corner tt

# unit tests, then every configuration in full
test: setup
	$(MAKE) pytest
	$(MAKE) signoff

# tools and Python packages, once for each change of the requirements
setup: $(VENV)/installed

$(VENV)/installed: requirements.txt scripts/setup.sh
	bash scripts/setup.sh

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "open items, signoff/pending:"; grep -v '^\s*#' signoff/pending | grep . || true
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# typical curve of the detector
detector-curve: setup wired
	$(PYTHON) scripts/detector_curve.py

# Vce of every HBT at the supply and temperature extremes
vce-table: setup wired
	$(PYTHON) scripts/vce_table.py

# varactor C-V with its MIM at the slow and fast corners
varactor-cv: setup wired
	$(PYTHON) scripts/varactor_cv.py

# frequency against the maximum step, start-up against step and reltol
solver-checks: setup extracted wired
	$(PYTHON) scripts/solver_checks.py

# results table of the last signoff run into the README
results:
	$(PYTHON) scripts/results.py $(if $(RUN),--run $(RUN))

# runs and CPU time of each bench in the last signoff run
cost:
	$(PYTHON) scripts/cost.py $(if $(RUN),--run $(RUN))

# drawn core, from the kit's cells and generators
layout: build/layout/vco_core.gds

build/layout/vco_core.gds: layout/vco_core.tcl layout/kit_pcell.py
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/vco_core.tcl < /dev/null
	test -s $@

signoff: layout extracted wired

# picture of the drawn core for the documents
png: doc/vco_core_layout.png

doc/vco_core_layout.png: build/layout/vco_core.gds layout/picture.py
	$(KLAYOUT_PYTHON) layout/picture.py $< $@

# series L and R of the drawn port wires, for the whole circuit
core-wires: design/core_wires.spice

design/core_wires.spice: layout/vco_core.tcl scripts/core_wires.py | setup
	$(PYTHON) scripts/core_wires.py layout/vco_core.tcl $@

# extracted core with its parallel fingers merged, for the whole circuit
extracted: build/extracted/vco_core_merged.spice

build/extracted/vco_core_merged.spice: build/layout/vco_core.gds scripts/merge_fingers.py | setup
	signoff extract signoff/vco_core.toml vco_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/vco_core.spice $@

# drawn paths inside the core as inductor2 instances, in its extraction and in a copy of its schematic
wired: build/wired/vco_core.extracted.spice build/wired/vco_core.schematic.spice

build/wired/vco_core.extracted.spice: build/extracted/vco_core_merged.spice layout/vco_core.tcl scripts/inner_wires.py \
		scripts/core_wires.py | setup
	$(PYTHON) scripts/inner_wires.py layout/vco_core.tcl $< $@

build/wired/vco_core.schematic.spice: design/vco_core.spice layout/vco_core.tcl scripts/inner_wires.py \
		scripts/core_wires.py | setup
	$(PYTHON) scripts/inner_wires.py layout/vco_core.tcl $< $@

# every band code at both tune ends and three corners, extracted core
code-map: setup extracted wired
	$(PYTHON) scripts/code_map.py

# TUNE input current, bandwidth and noise, and the TSEL_ISNS reading, at three corners
.PHONY: tune-port
tune-port: setup extracted wired
	$(PYTHON) scripts/tune_port.py

# bias, oscillation, loop margins and detector at the crossed corners
.PHONY: crossed-corners
crossed-corners: setup extracted wired
	$(PYTHON) scripts/crossed_corners.py

# supply-step figure at two time steps and two windows, typical corner
.PHONY: push-step-check
push-step-check: setup extracted
	$(PYTHON) scripts/push_step_check.py
