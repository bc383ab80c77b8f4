# -------------------------------------------------------------------------------------------------
# Makefile  ferdub build, benches and tests
# -------------------------------------------------------------------------------------------------
# `signoff` (the machine's sign-off command) runs the benches; only its last line SIGNOFF PASS is
# signed off. Every target builds what it needs first, and stops with the command that mends it
# when a tool or Python package that it uses is missing.

CONFIG         := signoff/ferdub.toml
SIGNOFF        ?= signoff
PYTHON         ?= python3
PYTHON_EXE     ?= /opt/eda/bin/python3
OPENVAF        ?= openvaf
DRAWN          := follower gilbert splitter
MODEL_CORNERS  := tt ss_hot ss_cold ff_cold
WEIGHT_CORNERS := tt ss_hot
MODEL_PARAMS   := build/model/params.json
WHOLE_RUN      := build/signoff/ferdub/spec
FLOW_GDS       := build/flow/orfs/results/sky130hd/ferdub_cal/base/6_final.gds
PIP_INSTALL    := python3 -m pip install scipy pytest matplotlib

.PHONY: all rtl va model sweeps plots typ cal test signoff gds layout crossings flow clean drawn weights
.PHONY: sim-check plot-check flow-check
all: rtl va

# ---- checks

need-tools  = @for tool in $(1); do command -v $$tool >/dev/null || { \
                echo "make $(or $(MAKECMDGOALS),all): '$$tool' is not on PATH (the README lists the tools that ferdub needs)" >&2; exit 1; }; done
need-python = @for module in $(1); do $(PYTHON) -c "import $$module" 2>/dev/null || { \
                echo "make $(or $(MAKECMDGOALS),all): the Python package '$$module' is missing; install the project's packages with: $(PIP_INSTALL)" >&2; exit 1; }; done

sim-check:
	$(call need-tools,ngspice $(SIGNOFF))
	$(call need-python,numpy scipy)

plot-check:
	$(call need-python,numpy scipy matplotlib)

flow-check:
	$(call need-tools,openroad yosys klayout)
	@[ -f "$$FLOW_HOME/Makefile" ] || { echo "make $(or $(MAKECMDGOALS),all): FLOW_HOME does not point at the stock OpenROAD flow" >&2; exit 1; }

# ---- builds

include rtl/Makefile.inc

# Drawn blocks: GDS of each into build/gds (layout/draw.py, run by KLayout's Python).
gds:
	@$(PYTHON_EXE) -c 'import klayout.db' 2>/dev/null || { \
	  echo "make $(or $(MAKECMDGOALS),all): $(PYTHON_EXE) cannot import klayout.db (set PYTHON_EXE to a Python with the klayout module)" >&2; exit 1; }
	$(PYTHON_EXE) layout/draw.py $(DRAWN)

# Behavioural model (model/ferdub.va), compiled by OpenVAF into the OSDI library that the model
# bench and the sweeps load.
va: build/model/ferdub.osdi

build/model/ferdub.osdi: model/ferdub.va
	$(call need-tools,$(OPENVAF))
	@mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

# ---- the doubler

# Whole doubler at typical: codes 32, a 1.22 GHz sine about REF from a 100-ohm source.
typ: sim-check rtl gds
	$(SIGNOFF) sim $(CONFIG) rf --corner tt --samples 0 --at fin=1.22e9

# Calibration, then the RF transient: both codes and the suppression before and after.
cal: sim-check rtl gds
	$(SIGNOFF) sim $(CONFIG) top --corner tt --samples 0

# Crossings of process, supply, temperature and resistor corner that the sign-off's four corners
# leave out (benches/crossings.toml), each block's shortest bench. Outside CI; the results go into
# the design notes.
crossings: sim-check rtl gds
	$(SIGNOFF) sim benches/crossings.toml rf dac stab margins cosim_smoke holdleak --out build/signoff/crossings

# Each offset source's weight at both ports with the tone held and running (tools/weights.py), at
# tt and ss_hot with no mismatch, the two side by side. Outside CI: no row uses the bench, so the
# sign-off does not run it; the results go into the design notes.
weights: sim-check rtl gds
	@mkdir -p build/weights
	@pids=""; for c in $(WEIGHT_CORNERS); do \
	  ($(SIGNOFF) sim $(CONFIG) weights --corner $$c --samples 0 --out build/weights/$$c > build/weights/$$c.log 2>&1) & pids="$$pids $$!"; \
	done; s=0; for p in $$pids; do wait $$p || s=1; done; \
	for c in $(WEIGHT_CORNERS); do echo "== $$c"; cat build/weights/$$c.log; \
	  cat build/weights/$$c/spec/weights/$$c/command.log 2>/dev/null; done; \
	[ $$s -eq 0 ]

# ---- the drawn core

# Each drawn block's own sign-off (DRC, LVS, extraction and its row), its extracted netlist
# (build/extracted), the areas and wiring, then the carrier's bench on the extracted blocks (rf at
# tt, 1.22 GHz), which needs the controller's co-simulation image.
layout: sim-check rtl gds
	$(call need-tools,magic netgen klayout)
	@for b in $(DRAWN); do $(SIGNOFF) run signoff/$$b.toml > build/layout-$$b.log 2>&1; \
	  s=$$?; tail -1 build/layout-$$b.log; [ $$s -eq 0 ] || { cat build/layout-$$b.log; exit 1; }; done
	@for b in $(DRAWN); do $(SIGNOFF) extract signoff/$$b.toml $$b || exit 1; done
	@for b in $(DRAWN); do $(PYTHON) -c 'import json, sys; f = json.load(open(sys.argv[1]))["figures"]; \
	  print(*(f"{k} = {v:.1f}" for k, v in f.items() if k.endswith(("area_um2", "wiring_fF"))))' build/signoff/$$b/report.json; done
	$(SIGNOFF) sim $(CONFIG) rf --corner tt --samples 0 --at fin=1.22e9 --out build/signoff/layout-rf

# The drawn blocks, for CI's check that every configuration in signoff/ is run.
drawn:
	@echo $(DRAWN)

# ---- the model

# The model bench at each corner with no mismatch, four side by side (each fits the model from
# block runs at its corner, calibrates and compares), then each corner's parameters, printed with
# the run that made them, into build/model/params.json.
model: sim-check rtl va gds
	@mkdir -p build/model
	@pids=""; for c in $(MODEL_CORNERS); do \
	  ($(SIGNOFF) sim $(CONFIG) model --corner $$c --samples 0 --out build/model/$$c > build/model/$$c.log 2>&1) & pids="$$pids $$!"; \
	done; s=0; for p in $$pids; do wait $$p || s=1; done; \
	for c in $(MODEL_CORNERS); do echo "== $$c"; grep -E '^ *(model\.)?[a-z_0-9]+ *=|sup_err|error' build/model/$$c.log | head -30; done; \
	[ $$s -eq 0 ]
	$(PYTHON) tools/sweeps.py collect $(MODEL_CORNERS)

# The sweeps start from the model bench's parameters; it runs first when they are missing.
$(MODEL_PARAMS):
	$(MAKE) model

# Input sweeps and long spectra on the model at each corner (outside CI), into
# docs/model-sweeps.md and docs/model-*.png.
sweeps: plot-check va $(MODEL_PARAMS)
	$(PYTHON) tools/sweeps.py run

# ---- the controller

# The calibration controller through the kit's stock OpenROAD flow (flow/run.sh, in build/flow),
# then docs/controller.png from the flow's final GDS. CI's sign-off runs the same script as the
# bench flow.
flow: flow-check
	flow/run.sh
	klayout -zz -rd gds=$(FLOW_GDS) -rd lyp=$(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp \
	  -rd png=docs/controller.png -r flow/picture.py

# ---- sign-off, plots and tests

signoff: sim-check rtl va gds
	$(call need-tools,iverilog vvp openroad yosys)
	$(SIGNOFF) run $(CONFIG)

# The datasheet's plots read the last whole sign-off run; it runs first when there is none.
$(WHOLE_RUN)/values.csv:
	$(MAKE) signoff

plots: plot-check $(WHOLE_RUN)/values.csv
	$(PYTHON) tools/plots.py $(WHOLE_RUN)

test:
	$(call need-python,numpy scipy pytest)
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
