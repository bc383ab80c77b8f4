# ferdub: build, benches and tests. `signoff` (the machine's sign-off command) runs the benches;
# only its last line SIGNOFF PASS is signed off.
CONFIG  := signoff/ferdub.toml
SIGNOFF ?= signoff
PYTHON  ?= python3

.PHONY: all rtl typ cal test signoff crossings clean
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
	$(SIGNOFF) sim benches/crossings.toml rf dac stab margins cosim_smoke --out build/signoff/crossings

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
