# nerasdm

CONFIG := signoff/nerasdm.toml
CORNER ?= tt
BENCHES := convert wake linearity active powerdown offset loop startup ramp hysteresis
PYTHON ?= python3

.PHONY: all run test setup pytest signoff pending clean $(BENCHES)

all: run

# Install the Python packages the tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# Whole converter at the typical corner: period, duty and decoded input
run: setup
	signoff sim $(CONFIG) convert --corner tt

# Python tests, then every sign-off configuration
test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'

# One bench at one corner, e.g. make wake CORNER=slow_cold
$(BENCHES): setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

clean:
	rm -rf build
