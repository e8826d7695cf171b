# nerasdm

CONFIG := signoff/nerasdm.toml
CROSSINGS := signoff/crossings/nerasdm_crossings.toml
CORNER ?= tt
JOBS ?= 3
BENCHES := convert wake linearity active powerdown offset loop startup ramp hysteresis model model_figures sndr logic reset
CROSSING_CORNERS := slow_cold_high_supply,fast_hot_low_supply,slow_cold_low_passives,fast_hot_high_passives
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME

.PHONY: all run test setup layout osdi cosim flow pytest signoff pending clean offset-corners crossings schematic currents model-figures plots $(BENCHES)

all: run

# Install the Python packages the tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# Whole converter at the typical corner: period, duty and decoded input
run: setup cosim
	signoff sim $(CONFIG) convert --corner tt

# Core layout from its script, in build/layout
BLOCKS := nerasdm_integrator nerasdm_schmitt nerasdm_driver
LAYOUT := build/layout/nerasdm_core.gds $(BLOCKS:%=build/layout/%.gds)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT)

$(LAYOUT) &: layout/nerasdm_core.tcl $(wildcard cells/*.sp)
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/nerasdm_core.tcl > magic.log 2>&1 < /dev/null || { tail -20 magic.log; exit 1; }
	@grep -E '^(drawing|nerasdm|wrote|error)' build/layout/magic.log
	@grep -q '^wrote' build/layout/magic.log
	@for block in $(BLOCKS); do \
		(cd build/layout && echo "load $$block; gds write $$block.gds; quit -noprompt" | $(MAGIC) >> magic.log 2>&1) || exit 1; \
		test -s build/layout/$$block.gds || { echo "error: no $$block.gds"; exit 1; }; \
	done
	test -s build/layout/nerasdm_core.gds

# Verilog-A model, compiled for ngspice's OSDI
MODEL := build/model/nerasdm.osdi

osdi: $(MODEL)

$(MODEL): model/nerasdm.va
	mkdir -p build/model
	openvaf model/nerasdm.va -o $(MODEL)

# Counting logic through the stock OpenROAD flow, in build/flow
flow:
	flow/run.sh

# Counting logic and its bench readers for the convert bench's co-simulation, in build/cosim
COSIM := build/cosim/convert_readers.vvp

cosim: $(COSIM)

$(COSIM): rtl/nerasdm_tdc.sv benches/convert_reader.sv
	mkdir -p build/cosim
	iverilog -g2012 -Wall -s convert_readers -o $@ $^

# Python tests, then every sign-off configuration
test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout osdi cosim
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /' | grep . || echo '  none'

# One bench at one corner, e.g. make wake CORNER=slow_cold
$(BENCHES): setup layout osdi cosim
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Offset mismatch run at the slow and fast corners, which CI leaves out
offset-corners: setup layout osdi cosim
	signoff sim $(CONFIG) offset --samples 30 --corner slow_cold,fast_hot -j $(JOBS) --out build/offset-corners

# Shortest bench of each block at the crossings of supply, temperature and passives
crossings: setup layout osdi cosim
	signoff sim $(CROSSINGS) startup loop ramp hysteresis convert --corner $(CROSSING_CORNERS) -j $(JOBS) --out build/crossings

# Every bench on the schematics at the three corners, for the datasheet
DATASHEET_BENCHES := convert wake linearity active powerdown offset loop startup model model_figures sndr
schematic: setup layout osdi cosim
	signoff sim $(CONFIG) $(DATASHEET_BENCHES) --schematic --corner tt,slow_cold,fast_hot -j $(JOBS) --out build/schematic

# Active current at the corners where no row binds it, for the datasheet
currents: setup layout osdi cosim
	signoff sim $(CONFIG) active --corner slow_cold,fast_hot -j $(JOBS) --out build/currents

# The macro's convert, wake and linearity benches on the model fitted to the extracted blocks
model-figures: setup layout osdi cosim
	signoff sim $(CONFIG) model_figures --corner tt,slow_cold,fast_hot -j $(JOBS) --out build/model-figures

# Datasheet curves from the run folders of make test and make currents
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r doc/requirements.txt
	$(PYTHON) doc/plots.py --run build/signoff/nerasdm/spec --currents build/currents/spec --out doc

clean:
	rm -rf build
