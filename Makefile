# ferdub: build, benches and tests. `signoff` (the machine's sign-off command) runs the benches;
# only its last line SIGNOFF PASS is signed off.
CONFIG  := signoff/ferdub.toml
SIGNOFF ?= signoff
PYTHON  ?= python3

PYTHON_EXE ?= /opt/eda/bin/python3
# Blocks drawn by layout/draw.py, each with its own configuration signoff/NAME.toml.
DRAWN   := follower gilbert splitter

.PHONY: all rtl typ cal test signoff gds layout crossings flow clean
all: rtl

include rtl/Makefile.inc

# The whole doubler at typical: codes 32, a 1.22 GHz sine about REF from a 100-ohm source.
typ: rtl
	$(SIGNOFF) sim $(CONFIG) rf --corner tt --samples 0 --at fin=1.22e9

# Calibration, then the RF transient: prints both codes and the suppression before and after.
cal: rtl
	$(SIGNOFF) sim $(CONFIG) top --corner tt --samples 0

# Each block's shortest bench at the crossings of process, supply, temperature and resistor corner
# that the sign-off's four corners leave out (benches/crossings.toml). Outside CI; the results go
# into the design notes.
crossings: rtl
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

# The calibration controller through the kit's stock OpenROAD flow (flow/run.sh, working in
# build/flow), then the picture of the routed block for the datasheet, docs/controller.png, drawn by
# KLayout from the flow's final GDS. Outside CI; CI's sign-off runs the same script as the bench flow.
FLOW_GDS := build/flow/orfs/results/sky130hd/ferdub_cal/base/6_final.gds
flow:
	flow/run.sh
	klayout -zz -rd gds=$(FLOW_GDS) -rd lyp=$(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp \
	  -rd png=docs/controller.png -r flow/picture.py

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl gds
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
