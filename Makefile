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

NERASDM2_BENCHES := nerasdm2_convert nerasdm2_wake nerasdm2_handover nerasdm2_linearity nerasdm2_active nerasdm2_idle nerasdm2_powerdown nerasdm2_offset nerasdm2_modes nerasdm2_pulling

.PHONY: all run test setup layout osdi cosim flow pytest signoff pending clean offset-corners crossings schematic currents model-figures plots $(BENCHES)
.PHONY: nerasdm2 $(NERASDM2_BENCHES)

all: run

# Install the Python packages the tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# Whole converter at the typical corner: period, duty and decoded input
run: setup layout osdi cosim
	signoff sim $(CONFIG) convert --corner tt

# Layouts from their scripts, in build/layout
# Each cell is drawn in a Magic session of its own, because Magic drops the resistor implant from a
# generated cell that it writes a second time in one session. A parent reads its blocks' saved views.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS := nerasdm_integrator nerasdm_schmitt nerasdm_driver
LEAVES := $(BLOCKS) nerasdm_bias
LAYOUT := $(LEAVES:%=build/layout/%.gds) build/layout/nerasdm_core.gds build/layout/nerasdm.gds build/layout/nerasdm2.gds

layout: $(LAYOUT)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	rm -f build/layout/$*.mag
	cd build/layout && $(MAGIC) ../../layout/$*.tcl > $*.log 2>&1 < /dev/null || { tail -20 $*.log; exit 1; }
	@grep -E '^(drawing|wrote|error)' build/layout/$*.log
	@test -s $@ || { echo "error: no $@"; exit 1; }

build/layout/nerasdm_integrator.gds: cells/nerasdm_integrator.sp cells/nerasdm_ota.sp
build/layout/nerasdm_schmitt.gds: cells/nerasdm_schmitt.sp layout/devices.tcl
build/layout/nerasdm_driver.gds: cells/nerasdm_driver.sp layout/devices.tcl
build/layout/nerasdm_bias.gds: cells/nerasdm_bias.sp
build/layout/nerasdm_core.gds: cells/nerasdm_core.sp $(BLOCKS:%=build/layout/%.gds)
build/layout/nerasdm.gds: cells/nerasdm.sp build/layout/nerasdm_core.gds build/layout/nerasdm_bias.gds
build/layout/nerasdm2.gds: cells/nerasdm2.sp build/layout/nerasdm_core.gds build/layout/nerasdm_bias.gds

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

$(COSIM): rtl/nerasdm_clock_gate.sv rtl/nerasdm_tdc.sv benches/convert_reader.sv
	mkdir -p build/cosim
	iverilog -g2012 -Wall -s convert_readers -o $@ $^

# Python tests, then every sign-off configuration
test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# The whole macro's configuration runs in the background beside the blocks' own, and its report is
# printed when it ends
SIDE_CONFIGS := $(filter-out signoff/nerasdm.toml %.limits.toml,$(wildcard signoff/*.toml))

signoff: setup layout osdi cosim
	@echo "signoff run signoff/nerasdm.toml, report in build/signoff-nerasdm.log"
	@status=0; \
	signoff run signoff/nerasdm.toml > build/signoff-nerasdm.log 2>&1 & main=$$!; \
	for config in $(SIDE_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "waiting for signoff run signoff/nerasdm.toml"; \
	wait $$main || status=1; \
	cat build/signoff-nerasdm.log; \
	test $$status = 0
	@$(MAKE) --no-print-directory pending

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /' | grep . || echo '  none'

# One bench at one corner, e.g. make wake CORNER=slow_cold
$(BENCHES): setup layout osdi cosim
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Every nerasdm2 bench at one corner, e.g. make nerasdm2 CORNER=fast_hot, or SIM_FLAGS=--schematic
SIM_FLAGS ?=
nerasdm2: setup layout
	signoff sim $(CONFIG) $(NERASDM2_BENCHES) --corner $(CORNER) $(SIM_FLAGS) -j $(JOBS) --out build/nerasdm2

# One nerasdm2 bench at one corner, e.g. make nerasdm2_modes CORNER=slow_cold
$(NERASDM2_BENCHES): setup layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(SIM_FLAGS)

# Offset mismatch run at the slow and fast corners, which CI leaves out
offset-corners: setup layout osdi cosim
	signoff sim $(CONFIG) offset nerasdm2_offset --samples 30 --corner slow_cold,fast_hot -j $(JOBS) --out build/offset-corners

# Shortest bench of each block at the crossings of supply, temperature and passives
crossings: setup layout osdi cosim
	signoff sim $(CROSSINGS) startup loop ramp hysteresis convert --corner $(CROSSING_CORNERS) -j $(JOBS) --out build/crossings

# Every bench on the schematics at the three corners, for the datasheet
DATASHEET_BENCHES := convert wake linearity active powerdown offset loop startup model model_figures sndr
schematic: setup layout osdi cosim
	signoff sim $(CONFIG) $(DATASHEET_BENCHES) --schematic --corner tt,slow_cold,fast_hot -j $(JOBS) --out build/schematic

# Active current at the corners where no row binds it, for the datasheet
currents: setup layout osdi cosim
	signoff sim $(CONFIG) active nerasdm2_active --corner slow_cold,fast_hot -j $(JOBS) --out build/currents

# The macro's convert, wake and linearity benches on the model fitted to the extracted blocks
model-figures: setup layout osdi cosim
	signoff sim $(CONFIG) model_figures --corner tt,slow_cold,fast_hot -j $(JOBS) --out build/model-figures

# Datasheet curves from the run folders of make test and make currents
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r doc/requirements.txt
	$(PYTHON) doc/plots.py --run build/signoff/nerasdm/spec --currents build/currents/spec --out doc

clean:
	rm -rf build
