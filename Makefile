# ferdub: build, benches and tests. `signoff` (the machine's sign-off command) runs the benches;
# only its last line SIGNOFF PASS is signed off.
CONFIG  := signoff/ferdub.toml
SIGNOFF ?= signoff
PYTHON  ?= python3

.PHONY: all rtl typ cal test signoff clean
all: rtl

include rtl/Makefile.inc

# The whole doubler at typical: codes 32, a 1.22 GHz sine about REF from a 100-ohm source.
typ: rtl
	$(SIGNOFF) sim $(CONFIG) rf --corner tt --samples 0 --at fin=1.22e9

# Calibration, then the RF transient: prints both codes and the suppression before and after.
cal: rtl
	$(SIGNOFF) sim $(CONFIG) top --corner tt --samples 0

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
