PYTHON ?= python3
BUILD := build

.PHONY: all rtl test check signoff convert threshold-shift crossings clean

all: rtl

rtl: $(BUILD)/rtl/sequencer

$(BUILD)/rtl/sequencer: rtl/sequencer.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $<

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: rtl
	$(PYTHON) -m pytest -q tests

# every configuration whole, then the measurement code's tests
check: signoff test

signoff: rtl
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# the typical conversion, with its table of levels, codes and errors
convert: rtl
	signoff sim signoff/gilt_radix.toml convert --corner tt --samples 0
	@cat build/signoff/gilt_radix.sim.convert/spec/convert/tt/post.log

# design review: both comparator thresholds moved by +47 mV and -47 mV, in patched copies
threshold-shift: rtl
	tests/threshold_shift.sh

# design review: each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS := ss_hot,ff_hot_low,ff_cold_high,ss_passives_low,ff_passives_high
crossings: rtl
	signoff sim benches/crossings.toml bias_startup comp_offset ota_gain mdac_settle ota_loop \
	  --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings/short
	signoff sim benches/crossings.toml convert --corner $(CROSSINGS) --samples 0 -j 5 --out build/crossings/convert

clean:
	rm -rf $(BUILD)
