# ferdub: build, benches and tests. `signoff` (the machine's sign-off command) runs the benches;
# only its last line SIGNOFF PASS is signed off.
CONFIG  := signoff/ferdub.toml
SIGNOFF ?= signoff
PYTHON  ?= python3

PYTHON_EXE ?= /opt/eda/bin/python3
# Blocks drawn by layout/draw.py, each with its own configuration signoff/NAME.toml.
DRAWN   := follower gilbert splitter

.PHONY: all rtl va model sweeps plots typ cal test signoff gds layout crossings flow clean
all: rtl va

include rtl/Makefile.inc

# The whole doubler at typical: codes 32, a 1.22 GHz sine about REF from a 100-ohm source.
typ: rtl gds
	$(SIGNOFF) sim $(CONFIG) rf --corner tt --samples 0 --at fin=1.22e9

# Calibration, then the RF transient: prints both codes and the suppression before and after.
cal: rtl gds
	$(SIGNOFF) sim $(CONFIG) top --corner tt --samples 0

# Each block's shortest bench at the crossings of process, supply, temperature and resistor corner
# that the sign-off's four corners leave out (benches/crossings.toml). Outside CI; the results go
# into the design notes.
crossings: rtl gds
	$(SIGNOFF) sim benches/crossings.toml rf dac stab margins cosim_smoke holdleak --out build/signoff/crossings

# The drawn core: GDS of each drawn block (build/gds), then each block's own sign-off (DRC, LVS,
# extraction and its row), its extracted netlist (build/extracted), the areas and wiring, and the
# carrier's bench again on the extracted blocks (rf at tt, 1.22 GHz).
gds:
	$(PYTHON_EXE) layout/draw.py $(DRAWN)

layout: gds
	@for b in $(DRAWN); do $(SIGNOFF) run signoff/$$b.toml > build/layout-$$b.log 2>&1; \
	  s=$$?; tail -1 build/layout-$$b.log; [ $$s -eq 0 ] || { cat build/layout-$$b.log; exit 1; }; done
	@for b in $(DRAWN); do $(SIGNOFF) extract signoff/$$b.toml $$b || exit 1; done
	@for b in $(DRAWN); do $(PYTHON) -c 'import json, sys; f = json.load(open(sys.argv[1]))["figures"]; \
	  print(*(f"{k} = {v:.1f}" for k, v in f.items() if k.endswith(("area_um2", "wiring_fF"))))' build/signoff/$$b/report.json; done
	$(SIGNOFF) sim $(CONFIG) rf --corner tt --samples 0 --at fin=1.22e9 --out build/signoff/layout-rf

# The behavioural model (model/ferdub.va), compiled by OpenVAF into the OSDI library that the model
# bench and the sweeps load.
OPENVAF ?= openvaf
va: build/model/ferdub.osdi

build/model/ferdub.osdi: model/ferdub.va
	@mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

# `make model`: the model bench at each corner with no mismatch, four side by side (each fits the
# model from block runs at its corner, calibrates, and compares); then each corner's parameters,
# printed with the run that made them, into build/model/params.json.
MODEL_CORNERS := tt ss_hot ss_cold ff_cold
model: rtl va gds
	@mkdir -p build/model
	@pids=""; for c in $(MODEL_CORNERS); do \
	  ($(SIGNOFF) sim $(CONFIG) model --corner $$c --samples 0 --out build/model/$$c > build/model/$$c.log 2>&1) & pids="$$pids $$!"; \
	done; s=0; for p in $$pids; do wait $$p || s=1; done; \
	for c in $(MODEL_CORNERS); do echo "== $$c"; grep -E '^ *(model\.)?[a-z_0-9]+ *=|sup_err|error' build/model/$$c.log | head -30; done; \
	[ $$s -eq 0 ]
	$(PYTHON) tools/sweeps.py collect $(MODEL_CORNERS)

# `make sweeps`: input sweeps and long spectra on the model at each corner (outside CI), into
# docs/model-sweeps.md and docs/model-*.png; needs matplotlib (pip install matplotlib).
sweeps: va
	$(PYTHON) tools/sweeps.py run

# The calibration controller through the kit's stock OpenROAD flow (flow/run.sh, working in
# build/flow), then the picture of the routed block for the datasheet, docs/controller.png, drawn by
# KLayout from the flow's final GDS. Outside CI; CI's sign-off runs the same script as the bench flow.
FLOW_GDS := build/flow/orfs/results/sky130hd/ferdub_cal/base/6_final.gds
flow:
	flow/run.sh
	klayout -zz -rd gds=$(FLOW_GDS) -rd lyp=$(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp \
	  -rd png=docs/controller.png -r flow/picture.py

# The datasheet's plots from the last whole sign-off run (docs/suppression.png, docs/calibration.png;
# needs matplotlib).
plots:
	$(PYTHON) tools/plots.py build/signoff/ferdub/spec

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl va gds
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
