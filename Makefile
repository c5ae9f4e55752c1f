SHELL := /bin/bash
PYTHON ?= python3
# signoff's runs at once: twice the cores this make may use (which taskset narrows), so that the
# logic's flow, whose rows come last, starts while the simulations still run at a lower priority
JOBS ?= $(shell echo $$((2 * $$(nproc))))
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
BUILD := build

.PHONY: all rtl layout extracted plots test check signoff convert trim flow threshold-shift offset-readback wake-code crossings clean

all: rtl extracted

rtl: $(BUILD)/rtl/logic

$(BUILD)/rtl/logic: $(wildcard rtl/*.sv)
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s gilt_radix_logic -o $@ $^

# every drawn block: each has its own script in layout/
DRAWN := $(filter mdac comparator bias ctrl adc_core,$(basename $(notdir $(wildcard layout/*.py))))

layout: $(DRAWN:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: $(wildcard layout/*.py)
	$(LAYOUT_PYTHON) layout/$*.py $@

# Magic's netlist, then equal fingers merged for the simulations
extracted: $(BUILD)/merged/mdac.spice

$(BUILD)/merged/mdac.spice: $(BUILD)/layout/mdac.gds layout/merge_fingers.py
	signoff extract -D merged= signoff/mdac.toml mdac
	mkdir -p $(BUILD)/merged
	$(PYTHON) layout/merge_fingers.py $(BUILD)/extracted/mdac.spice $@

# the layout picture and the model's curves of the datasheet, the curves from the last whole run
plots: layout
	$(LAYOUT_PYTHON) layout/plot.py $(BUILD)/layout/mdac.gds mdac doc/mdac_layout.png 400
	$(PYTHON) benches/curves.py $(BUILD)/signoff/gilt_radix/spec/model doc

# the logic through the stock OpenROAD flow, as the logic_flow bench runs it
flow:
	flow/run.sh

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: rtl
	$(PYTHON) -m pytest -q tests

# every configuration whole, then the measurement code's tests
check: signoff test

# The configurations run side by side, each into its own log, printed when both are done.
signoff: rtl extracted
	@status=0; \
	for config in $(CONFIGS); do signoff run -j $(JOBS) $$config > $(BUILD)/$$(basename $$config .toml).log 2>&1 & done; \
	for config in $(CONFIGS); do wait -n || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/$$(basename $$config .toml).log; done; \
	exit $$status

# the typical conversion, with its table of levels, codes and errors
convert: rtl extracted
	signoff sim signoff/gilt_radix.toml convert --corner tt --samples 0
	@cat build/signoff/gilt_radix.sim.convert/spec/convert/tt/command.log

# production trim at one corner: the model's 25 C calibration frames go through the logic, whose
# weight word is then applied on its trim pins for the level records at TRIM_TEMP
TRIM_CORNER ?= tt
TRIM_TEMP ?= 125
TRIM_CASE = build/signoff/gilt_radix.sim.model/spec/model/$(TRIM_CORNER)_temp_$(TRIM_TEMP).0/trim.json
trim: rtl extracted
	signoff sim signoff/gilt_radix.toml model --corner $(TRIM_CORNER) --at temp=$(TRIM_TEMP)
	$(PYTHON) benches/trim.py $(TRIM_CASE) --strict

# design review: both comparator thresholds moved by +47 mV and -47 mV, in patched copies
threshold-shift: rtl extracted
	tests/threshold_shift.sh

# design review: known offsets of +30 mV and -30 mV read back by the comparator offset search
offset-readback:
	tests/offset_readback.sh

# the first code after 11 us of power-down against the code before it, logic under d_cosim, at tt
wake-code: rtl extracted
	signoff sim signoff/gilt_radix.toml wake_code --corner tt --samples 0
	@cat build/signoff/gilt_radix.sim.wake_code/spec/wake_code/tt/command.log

# design review: each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS := ss_hot,ff_hot_low,ff_cold_high,ss_passives_low,ff_passives_high
crossings: rtl extracted
	signoff sim benches/crossings.toml bias_startup comp_offset ota_gain mdac_settle ota_loop \
	  --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings/short
	signoff sim benches/crossings.toml convert --corner $(CROSSINGS) --samples 0 -j 5 --out build/crossings/convert

clean:
	rm -rf $(BUILD)
