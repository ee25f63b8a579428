ROOT     := ..
BUILD    := $(ROOT)/build/rtl
IVERILOG ?= /usr/local/bin/iverilog
VVP      ?= /usr/local/bin/vvp
NGSPICE  ?= ngspice
FLAGS    := -g2012 -Wall

COSIM    := $(BUILD)/cal_ctrl.vvp
BENCH    := $(BUILD)/tb_cal_ctrl.vvp

.PHONY: all test unit smoke reset clean

all: $(COSIM)

$(COSIM): cal_ctrl.sv cal_ctrl_cosim.sv | $(BUILD)
	$(IVERILOG) $(FLAGS) -s cal_ctrl_cosim -o $@ $^

$(BENCH): cal_ctrl.sv $(ROOT)/tests/ctrl/tb_cal_ctrl.sv | $(BUILD)
	$(IVERILOG) $(FLAGS) -s tb_cal_ctrl -o $@ $^

RESET  := $(BUILD)/ctrl_reset.vvp

$(RESET): cal_ctrl.sv $(ROOT)/benches/ctrl_reset.sv | $(BUILD)
	$(IVERILOG) $(FLAGS) -s ctrl_reset -o $@ $^

reset: $(RESET)
	$(VVP) -n $(RESET)

$(BUILD):
	mkdir -p $@

test: unit smoke

# -N makes the bench's $stop exit with status 1
unit: $(BENCH)
	$(VVP) -N $(BENCH)

# the deck names the vvp file relative to the project root
smoke: $(COSIM)
	cd $(ROOT) && $(NGSPICE) -b tests/ctrl/cosim_smoke.sp > build/rtl/cosim_smoke.log 2>&1; \
		status=$$?; cat build/rtl/cosim_smoke.log; exit $$status
	@grep -q '^smoke_failures *= *0' $(BUILD)/cosim_smoke.log

clean:
	rm -f $(COSIM) $(BENCH) $(BUILD)/cosim_smoke.log
