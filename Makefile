# Armquant build, tests and sign-off

SIGNOFF ?= signoff
CONFIG := signoff/armquant.toml
JOBS ?= 8
CORNER ?= tt
CODE ?= 7

.PHONY: all rtl synth test test-tcl test-logic logic-reset signoff pending check regulate bench crossings clean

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

# Crossings: each block's shortest bench at slow and cold, fast and hot at
# 3.0 V, and with the passives at the other extreme from the transistors
CROSS_BENCHES := ladder lshift phase evaluate quantum
CROSS_CORNERS := ss_cold ff_hot_3v0 ss_mos_bcs_rc ff_mos_wcs_rc

build/crossings.toml: build/whole.toml
	cp $< $@
	printf '%s\n' '' '# crossing corners, for make crossings only' \
	  '[[corner]]' 'name = "ff_hot_3v0"' 'process = "ff"' 'vdd = 3.0' 'temp = 105' \
	  'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' 'params = { vddl = 1.08 }' \
	  '[[corner]]' 'name = "ss_mos_bcs_rc"' 'process = "ss"' 'vdd = 3.3' 'temp = 27' \
	  'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' 'params = { vddl = 1.2 }' \
	  '[[corner]]' 'name = "ff_mos_wcs_rc"' 'process = "ff"' 'vdd = 3.3' 'temp = 27' \
	  'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' 'params = { vddl = 1.2 }' >> $@

# One call a bench takes its corners side by side
comma := ,
empty :=
space := $(empty) $(empty)

crossings: rtl build/crossings.toml
	rm -rf build/crossings build/crossings.failed
	for bench in $(CROSS_BENCHES); do \
	  $(SIGNOFF) sim build/crossings.toml $$bench --corner $(subst $(space),$(comma),$(CROSS_CORNERS)) -j $(JOBS) \
	    --out build/crossings/$$bench > build/crossings.$$bench.log 2>&1 \
	    || echo "crossings: $$bench missed a row or failed" >> build/crossings.failed; \
	done
	grep -h -E '^(row|  )' build/crossings.*.log || true
	@test ! -f build/crossings.failed || cat build/crossings.failed

clean:
	rm -rf build
