# ------------------------------------------------------------------------------
# Makefile    Build, typical-corner run and CI of Iwami-Sigma
# ------------------------------------------------------------------------------

SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG   := signoff/iwami_sigma.toml
SEQUENCER := build/rtl/test_sequencer.vvp

.PHONY: all rtl stress test pytest speed clean

# Typical-corner modulator bench
all: rtl stress
	$(SIGNOFF) sim $(CONFIG) modulator --corner tt

rtl: $(SEQUENCER)

# Stress bench: time-step marker and the terminals of every device
STRESS := build/stress/edges.inc build/stress/save.inc

stress: $(STRESS)

build/stress/edges.inc: iwami_sigma/edges.py
	mkdir -p $(dir $@)
	$(PYTHON) -m iwami_sigma.edges > $@

build/stress/save.inc: $(wildcard design/*.sp) benches/whole_circuit.inc iwami_sigma/netlist.py
	mkdir -p $(dir $@)
	$(PYTHON) -m iwami_sigma.netlist $(filter-out design/integrator% design/modulator.sp,$(wildcard design/*.sp)) benches/whole_circuit.inc > $@.part
	mv $@.part $@

$(SEQUENCER): rtl/test_sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<
	yosys -q -p "read_slang $<; synth -top test_sequencer; check -assert"

# What CI runs; the pending list is printed whatever the verdict
test: rtl stress pytest
	@status=0; \
	for config in $(CONFIGS); do \
		echo "---- $(SIGNOFF) run $$config ----"; \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; \
	cat signoff/pending; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# CPU seconds per whole-circuit cycle on one thread (recorded, not a gate).
# signoff sim exits non-zero for the rows that need the model, so the rate is
# read from the run's own log, and a missing log fails.
speed: rtl
	@for corner in tt ss_cold; do \
		$(SIGNOFF) sim $(CONFIG) modulator --corner $$corner --at vin_fs=0.5 --samples 0 > /dev/null; \
		$(PYTHON) -m iwami_sigma.speed build/signoff/iwami_sigma.sim.modulator $$corner || exit 1; \
	done

clean:
	rm -rf build
