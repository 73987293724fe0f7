# ==============================================================================
# Makefile -- build, benches and tests of geode-probe
# ==============================================================================

PYTHON   ?= python3
IVERILOG ?= iverilog
VVP      ?= vvp
BUILD    := build

RTL      := rtl/geode_search.sv
COSIM    := benches/geode_cosim.sv
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS  := $(patsubst layout/%.tcl,$(BUILD)/gds/%.gds,$(wildcard layout/*.tcl))

# record shapes of the co-simulated benches
DC_SHAPE   := -DPOINTS=5 -DTRIGGER_NS=50 -DPHASE_STEP_PS=0 -DCAL_POINTS=2 -DFIRST_RUNG=0
SINE_SHAPE := -DPOINTS=8 -DTRIGGER_NS=250 -DPHASE_STEP_PS=31250 -DCAL_POINTS=0 -DFIRST_RUNG=0

.PHONY: all cosim layout tb test signoff check capture clean

all: cosim layout

cosim: $(BUILD)/cosim/channel_dc.vvp $(BUILD)/cosim/channel_sine.vvp

$(BUILD)/cosim/channel_dc.vvp: $(RTL) $(COSIM) Makefile
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 $(DC_SHAPE) -s geode_cosim -o $@ $(RTL) $(COSIM)

$(BUILD)/cosim/channel_sine.vvp: $(RTL) $(COSIM) Makefile
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 $(SINE_SHAPE) -s geode_cosim -o $@ $(RTL) $(COSIM)

# drawn blocks, each script writes its own GDS
layout: $(LAYOUTS)

$(BUILD)/gds/%.gds: layout/%.tcl
	mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > $(BUILD)/gds/$*.log 2>&1
	test -s $@

# search cases on an ideal comparator
tb: $(BUILD)/tb/geode_search_tb.vvp
	$(VVP) -n $< | tee $(BUILD)/tb/geode_search_tb.log
	grep -q ' 0 failed' $(BUILD)/tb/geode_search_tb.log

$(BUILD)/tb/geode_search_tb.vvp: $(RTL) tb/geode_search_tb.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s geode_search_tb -o $@ $(RTL) tb/geode_search_tb.sv

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/geode.toml

# the bench sine captured by the whole channel at typical
capture: all
	signoff sim signoff/geode.toml channel_sine --corner tt

clean:
	rm -rf $(BUILD)

# everything that CI runs: build, controller cases, measurement tests, sign-off
check: all tb test
	status=0; signoff run signoff/geode.toml || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status
