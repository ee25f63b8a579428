SIGNOFF ?= signoff
SIM_JOBS ?= 2
PYTHON ?= python3
CONFIG := signoff/biquad.toml

.PHONY: all rtl calibrate test signoff clean crossings source_cap mismatch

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

# records outside ci
# block benches once at the corner crossings; CROSSINGS="dxcc_char overload" runs some of them
CROSSINGS ?=
crossings: rtl cells/replica.spice
	SIGNOFF=$(SIGNOFF) $(PYTHON) benches/crossings.py build/crossings/table.md $(foreach bench,$(CROSSINGS),--bench $(bench))

# f0 and q at tt against 0, 2 and 4 pf at iin
source_cap: rtl cells/replica.spice
	$(SIGNOFF) sim $(CONFIG) source_cap --corner tt -j 1 --out build/signoff/source_cap

# 30 mismatch samples at tt and ff_cold. signoff exits 1 while any row misses (cal_iterations
# does), so its status is ignored and the table fails on a missing sample.
mismatch: rtl cells/replica.spice
	-CALIBRATE_SENSOR=off $(SIGNOFF) sim $(CONFIG) calibrate --corner tt --samples 30 -j $(SIM_JOBS) --out build/signoff/mismatch_tt
	-CALIBRATE_SENSOR=off $(SIGNOFF) sim $(CONFIG) calibrate --corner ff_cold --samples 30 -j $(SIM_JOBS) --out build/signoff/mismatch_ff_cold
	$(PYTHON) benches/mismatch_table.py --samples 30 build/signoff/mismatch_tt build/signoff/mismatch_ff_cold

clean:
	rm -rf build
