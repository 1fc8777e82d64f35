# ------------------------------------------------------------------------------
# Makefile    Build, typical-corner run and CI of Iwami-Sigma
# ------------------------------------------------------------------------------

SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG   := signoff/iwami_sigma.toml
SEQUENCER := build/rtl/test_sequencer.vvp

.PHONY: all rtl test pytest signoff speed clean

# Typical-corner modulator bench
all: rtl
	$(SIGNOFF) sim $(CONFIG) modulator --corner tt

rtl: $(SEQUENCER)

$(SEQUENCER): rtl/test_sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<
	yosys -q -p "read_slang $<; synth -top test_sequencer; check -assert"

# What CI runs
test: rtl pytest signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do \
		echo "---- $(SIGNOFF) run $$config ----"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# CPU seconds per whole-circuit cycle on one thread (recorded, not a gate)
speed: rtl
	@for corner in tt ss_cold; do \
		$(SIGNOFF) sim $(CONFIG) modulator --corner $$corner --at vin_fs=0.5 > /dev/null || exit 1; \
		$(PYTHON) -m iwami_sigma.speed build/signoff/iwami_sigma.sim.modulator $$corner || exit 1; \
	done

clean:
	rm -rf build
