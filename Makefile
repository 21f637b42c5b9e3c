# Bilkora build and verification

PYTHON ?= python3
# the same defaults as .ci/run, so make works where CI never ran
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3
export FLOW_HOME ?= /opt/orfs/flow
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := sp power sleep wake model rtl flow
TT_BENCHES4 := sp power sleep wake kick

.PHONY: all packages rtl model layout typical test pytest signoff tables stability schematic datasheet crossings ruggedness four-way-sweep clean

all: packages rtl model layout typical

# Python packages of requirements.txt, installed only when one does not import
IMPORTS := numpy,scipy,skrf,gdstk,matplotlib,pytest
packages:
	@$(PYTHON) -c "import $(IMPORTS)" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

model: build/model/bilkora_pa.osdi

build/model/bilkora_pa.osdi: model/bilkora_pa.va
	mkdir -p build/model
	openvaf $< -o $@

DRAWN := pre driver pu bias
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/draw.py layout/pcell.py | packages
	$(PYTHON) layout/$*.py $@

# A missed row is printed here and gated by make test; a bench that cannot run fails.
# The four-way's benches run without their mismatch samples, which make test runs.
typical: rtl layout
	@mkdir -p build/typical; status=0; \
	for run in $(TT_BENCHES:%=bilkora:%) $(TT_BENCHES4:%=bilkora4:%); do \
	  config=$${run%%:*}; bench=$${run#*:}; samples=; \
	  if [ $$config = bilkora4 ]; then samples="--samples 0"; fi; \
	  echo "== $$config $$bench at tt"; \
	  signoff sim signoff/$$config.toml $$bench --corner tt $$samples 2>&1 | tee build/typical/$$config.$$bench.log; \
	  if ! grep -q '^Not a sign-off' build/typical/$$config.$$bench.log || \
	     grep -qE 'not measured|^(error|Error)' build/typical/$$config.$$bench.log; then \
	    echo "bench $$bench of $$config did not run"; status=1; fi; \
	done; exit $$status

test: packages rtl model layout pytest signoff

pytest: packages
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

tables: packages
	$(PYTHON) -m bilkora.tables

# The search runs on the schematics, then again with the drawn blocks'
# extracted netlists in place of theirs.
stability: packages layout
	$(PYTHON) -m bilkora.stability
	$(PYTHON) -m bilkora.stability --extracted --folder build/stability/extracted

clean:
	rm -rf build

# The main benches and the model's fit with every block as its schematic
schematic: rtl model
	signoff sim signoff/bilkora.toml sp power pae wake sleep kick model --schematic --samples 0 -j 5 --out build/schematic

# Plots of the amplifier, and the mismatch samples and model cards of the latest signoff run
datasheet: packages rtl model layout
	$(PYTHON) -m bilkora.datasheet

# The short benches and the power bench at the crossings, into doc/crossings_run.rst.
# A held row that misses is written into the page, and then the script exits non-zero.
crossings: packages layout
	$(PYTHON) -m bilkora.crossings

# The VSWR and overdrive benches at every corner and load phase, into doc/ruggedness_sweep.rst
ruggedness: packages layout
	$(PYTHON) -m bilkora.ruggedness

# The four-way's drive sweep and envelope model at every corner, into doc/four_way_sweep.rst.
# Each model run starts four ngspice decks at once, so SWEEP_JOBS=2 can run eight ngspice processes at once.
# The printout goes beside the run folder, because signoff sim empties that folder first.
# A failed run is written into the page, and then the generator exits non-zero.
SWEEP_JOBS ?= 2
four-way-sweep: packages rtl model layout
	signoff sim signoff/bilkora4.toml pae model --samples 0 -j $(SWEEP_JOBS) --out build/four_way 2>&1 | tee build/four_way.log
	$(PYTHON) -m bilkora.four_way --printout build/four_way.log
