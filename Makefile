# ==============================================================================
# Makefile -- build, benches and tests of geode-probe
# ==============================================================================

PYTHON   ?= python3
IVERILOG ?= iverilog
VVP      ?= vvp
BUILD    := build

RTL      := rtl/geode_search.sv
COSIM    := benches/geode_cosim.sv
TRIGGER  := model/geode_trigger.svh
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS  := $(patsubst layout/%.tcl,$(BUILD)/gds/%.gds,$(wildcard layout/*.tcl))

# comparison time and trigger period in ns, from the benches' own lines
COMPARE_NS := $(shell $(PYTHON) -m geode_probe.timing t_compare)
ifneq ($(.SHELLSTATUS),0)
$(error benches/bench_common.sp gives no readable t_compare)
endif
TRIGGER_NS := $(shell $(PYTHON) -m geode_probe.timing t_trigger)
ifneq ($(.SHELLSTATUS),0)
$(error benches/bench_common.sp gives no readable t_trigger)
endif

# record shapes of the co-simulated benches
# CAL_MASK marks calibration points by bit, 17 for points 0 and 4 (the range ends)
# The agreement's record visits the low end, midscale and high end, and its
# mask of 5 marks the two ends.
DC_SHAPE    := -DPOINTS=5 -DTRIGGER_NS=$(TRIGGER_NS) -DPHASE_STEP_PS=0 -DCAL_MASK=17 -DFIRST_RUNG=0
SINE_SHAPE  := -DPOINTS=16 -DTRIGGER_NS=250 -DPHASE_STEP_PS=15625 -DCAL_MASK=0 -DFIRST_RUNG=0
AGREE_SHAPE := -DPOINTS=3 -DTRIGGER_NS=$(TRIGGER_NS) -DPHASE_STEP_PS=0 -DCAL_MASK=5 -DFIRST_RUNG=0
TIMING      := -DCOMPARE_NS=$(COMPARE_NS)

.PHONY: all cosim layout tb test flow signoff check capture crossed clean

all: cosim layout

cosim: $(BUILD)/cosim/channel_dc.vvp $(BUILD)/cosim/channel_sine.vvp $(BUILD)/cosim/channel_agree.vvp

$(BUILD)/cosim/channel_dc.vvp: $(RTL) $(COSIM) $(TRIGGER) benches/bench_common.sp Makefile
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -I model $(DC_SHAPE) $(TIMING) -s geode_cosim -o $@ $(RTL) $(COSIM)

$(BUILD)/cosim/channel_sine.vvp: $(RTL) $(COSIM) $(TRIGGER) benches/bench_common.sp Makefile
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -I model $(SINE_SHAPE) $(TIMING) -s geode_cosim -o $@ $(RTL) $(COSIM)

$(BUILD)/cosim/channel_agree.vvp: $(RTL) $(COSIM) $(TRIGGER) benches/bench_common.sp Makefile
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -I model $(AGREE_SHAPE) $(TIMING) -s geode_cosim -o $@ $(RTL) $(COSIM)

# drawn blocks, each script writes its own GDS
layout: $(LAYOUTS)

$(BUILD)/gds/%.gds: layout/%.tcl
	mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > $(BUILD)/gds/$*.log 2>&1
	test -s $@

# search bench around the model and reset test, both figures must be 0
tb:
	mkdir -p $(BUILD)/logic
	SIGNOFF_DIR=$(BUILD)/logic bash tb/run_logic.sh > $(BUILD)/logic/figures.txt; \
	status=$$?; cat $(BUILD)/logic/figures.txt; test $$status -eq 0 \
	    && grep -qx 'failures = 0' $(BUILD)/logic/figures.txt \
	    && grep -qx 'reset_unknowns = 0' $(BUILD)/logic/figures.txt

test:
	$(PYTHON) -m pytest -q tests

# stock OpenROAD flow of the controller, figures on stdout
flow:
	$(PYTHON) flow/run_flow.py

signoff: all
	signoff run signoff/geode.toml

# the bench sine captured by the whole channel at typical
capture: all
	signoff sim signoff/geode.toml channel_sine --corner tt

# block benches at the crossed corners, outside CI, results in doc/design_notes.rst
crossed: all
	signoff run signoff/crossed/crossed_corners.toml

clean:
	rm -rf $(BUILD)

# everything that CI runs: build, controller cases, measurement tests, sign-off
check: all tb test
	status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=$$?; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status
