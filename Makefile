# 122 GHz source
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: main test setup pytest signoff detector-curve vce-table varactor-cv solver-checks results cost

# whole circuit at the typical corner
main: setup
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
detector-curve:
	$(PYTHON) scripts/detector_curve.py

# Vce of every HBT at the supply and temperature extremes
vce-table:
	$(PYTHON) scripts/vce_table.py

# varactor C-V with its MIM at the slow and fast corners
varactor-cv:
	$(PYTHON) scripts/varactor_cv.py

# frequency against the maximum step, start-up against step and reltol
solver-checks:
	$(PYTHON) scripts/solver_checks.py

# results table of the last signoff run into the README
results:
	$(PYTHON) scripts/results.py

# runs and CPU time of each bench in the last signoff run
cost:
	$(PYTHON) scripts/cost.py
