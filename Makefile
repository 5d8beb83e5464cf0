# 122 GHz source
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: main test pytest signoff detector-curve vce-table varactor-cv step-check startup-check cost plots

# whole circuit at the typical corner
main:
	signoff sim signoff/vco122.toml top --corner tt

# unit tests, then every configuration in full
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# typical curve of the detector
detector-curve:
	$(PYTHON) scripts/detector_curve.py
