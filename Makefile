SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/biquad.toml

.PHONY: all rtl calibrate test signoff clean

all: calibrate

rtl:
	$(MAKE) -C rtl

cells/replica.spice: cells/gen_replica.py
	$(PYTHON) cells/gen_replica.py > $@

# whole circuit at the typical corner: f0, q, lp gain, calibration time, supply current
calibrate: rtl cells/replica.spice
	$(SIGNOFF) sim $(CONFIG) calibrate --corner tt --samples 0

test: rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) -C rtl test

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
