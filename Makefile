# x8 DQ data slice

PYTHON ?= python3
CORNER ?= tt
WORDS ?= 8
STAMP := build/.setup

.PHONY: setup lane blocks wires wires-nominal drift logic flow flow-plot flow-finish-clean model-data test signoff lane-corners divider clean

$(STAMP): requirements.txt
	@echo "setup: Python packages"
	$(PYTHON) -m pip install -q -r requirements.txt
	@for tool in ngspice iverilog vvp signoff; do \
	  command -v $$tool >/dev/null || { echo "setup: $$tool is missing"; exit 1; }; done
	@test -f "$${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" || \
	  { echo "setup: ASAP7 models are missing under PDK_ROOT"; exit 1; }
	@mkdir -p build && touch $@

setup: $(STAMP)

lane: $(STAMP)
	$(PYTHON) -m dqslice.lane --corner $(CORNER) --words $(WORDS)

blocks: $(STAMP)
	$(PYTHON) -m dqslice.blocks --corner $(CORNER)

wires: $(STAMP)
	$(PYTHON) -m dqslice.lane --corner $(CORNER) --wire-scale 2 --mismatch --folder build/wires/$(CORNER)

# the nominal part only, with the strobe delay at every code: every wires row but the margins
wires-nominal: $(STAMP)
	$(PYTHON) -m dqslice.lane --corner $(CORNER) --wire-scale 2 --full-sweep --folder build/wires-nominal/$(CORNER)

# trained at the corner, the lane run again with the die hot on the trained and on the updated codes
DRIFT_TEMP ?= 105
drift: $(STAMP)
	$(PYTHON) -m dqslice.lane --corner $(CORNER) --drift-temp $(DRIFT_TEMP) --folder build/drift-lane/$(CORNER)

logic: $(STAMP)
	$(PYTHON) -m dqslice.logicbench

flow: $(STAMP)
	$(PYTHON) -m dqslice.flow

# drop the flow's finishing steps, so that its next run redoes them and the timing only
flow-finish-clean:
	$(MAKE) -C "$$FLOW_HOME" DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/flow clean_finish

flow-plot: $(STAMP)
	$(PYTHON) flow/plot_layout.py --folder build/flow --output doc/plots/flow_layout.png

model-data: $(STAMP)
	for corner in tt ss ff; do $(PYTHON) -m dqslice.blocks --corner $$corner --model-only || exit 1; done

lane-corners: $(STAMP)
	for corner in tt ss ff; do $(PYTHON) -m dqslice.lane --corner $$corner || exit 1; done

divider: $(STAMP)
	$(PYTHON) -m dqslice.lane --corner $(CORNER) --words 2 --divider-check --folder build/divider/$(CORNER)

test: $(STAMP)
	$(PYTHON) -m pytest -q -n auto tests

signoff: $(STAMP)
	signoff run signoff/lane.toml

clean:
	rm -rf build
