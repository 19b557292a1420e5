# Armquant build, tests and sign-off

SIGNOFF ?= signoff
CONFIG := signoff/armquant.toml
JOBS ?= 8
CORNER ?= tt
CODE ?= 7

.PHONY: all rtl synth test test-tcl test-logic logic-reset signoff pending check regulate bench clean

all: rtl synth

# Controller, compiled for Icarus and d_cosim
build/rtl/armquant_ctrl.vvp: rtl/armquant_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

rtl: build/rtl/armquant_ctrl.vvp

# Synthesis check of the controller
build/rtl/armquant_ctrl.synth.v: rtl/armquant_ctrl.sv
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -p "read_slang $<; synth -top armquant_ctrl; check -assert; write_verilog -noattr $@"

synth: build/rtl/armquant_ctrl.synth.v

# Unit tests of the measurement scripts and the controller
test: test-tcl test-logic

test-tcl:
	tclsh tests/all.tcl

build/tests/ctrl_tb.vvp: rtl/armquant_ctrl.sv tests/ctrl_tb.sv
	mkdir -p build/tests
	iverilog -g2012 -o $@ $^

test-logic: build/tests/ctrl_tb.vvp
	vvp -n $< | tee build/tests/ctrl_tb.log
	grep -q '^[0-9]* passed, 0 failed$$' build/tests/ctrl_tb.log

build/tests/ctrl_reset_tb.vvp: rtl/armquant_ctrl.sv tests/ctrl_reset_tb.sv
	mkdir -p build/tests
	iverilog -g2012 -o $@ $^

# Reset test for signoff: prints unknown_outputs
logic-reset: build/tests/ctrl_reset_tb.vvp
	@vvp -n $< | grep '^unknown_outputs = '

# Whole sign-off; SIGNOFF OPEN lists only what signoff/pending holds
signoff: rtl
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: all test signoff pending

# Whole-circuit benches without the CI caps, for runs outside CI
build/whole.toml: $(CONFIG)
	mkdir -p build
	sed 's/^minutes = .*/minutes = 150/' $< > $@

# The main job: regulation at code 7, typical
regulate: rtl build/whole.toml
	$(SIGNOFF) sim build/whole.toml regulate --corner $(CORNER) --at code=$(CODE) -j 1 --out build/regulate

# Any one bench at one corner: make bench BENCH=trim CORNER=ss_cold
bench: rtl build/whole.toml
	$(SIGNOFF) sim build/whole.toml $(BENCH) --corner $(CORNER) -j 2 --out build/bench/$(BENCH)

clean:
	rm -rf build
