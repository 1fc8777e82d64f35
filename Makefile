# ------------------------------------------------------------------------------
# Makefile    Build, typical-corner run and CI of Iwami-Sigma
# ------------------------------------------------------------------------------

SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG   := signoff/iwami_sigma.toml
SEQUENCER := build/rtl/test_sequencer.vvp

.PHONY: all rtl model logic flow stress layout test pytest speed crossings linearity reference tolerance agreement plots clean

# Typical-corner modulator bench
all: rtl model layout stress
	$(SIGNOFF) sim $(CONFIG) modulator --corner tt

rtl: $(SEQUENCER)

# Real-number model with its clock and input, and the sequencer for test mode
MODEL        := build/model/model_bench
MODEL_SOURCE := model/modulator_model.sv model/model_bench.sv rtl/test_sequencer.sv

model: $(MODEL)

# The C++ is built at -O2 in place of Verilator's default -Os, which took
# a quarter more instructions a cycle.
$(MODEL): $(MODEL_SOURCE)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o build/model/model_bench.vvp $(MODEL_SOURCE)
	rm -rf build/model/obj
	verilator --binary --timing -Wall -Wno-DECLFILENAME -j 1 --top-module model_bench \
		-MAKEFLAGS "OPT_FAST=-O2 OPT_GLOBAL=-O2" \
		-Mdir build/model/obj -o model_bench $(MODEL_SOURCE) > build/model/verilator.log 2>&1 \
		|| { tail -20 build/model/verilator.log; exit 1; }
	cp build/model/obj/model_bench $@

# Sequencer bench and reset test, and the sequencer through the stock flow
logic: rtl
	$(PYTHON) -m iwami_sigma.logic_bench

flow:
	$(PYTHON) -m iwami_sigma.flow_bench

# Drawn cells, each written by its own Magic script into build/layout
LAYOUT_CELLS := bootstrap_switch ota1 integrator1
MAGIC        := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_CELLS:%=build/layout/%.mag)

build/layout/%.mag: layout/%.tcl
	mkdir -p $(dir $@)
	rm -f $@
	cd $(dir $@) && $(MAGIC) $(abspath $<) < /dev/null > $*.log 2>&1
	test -s $@ || { tail -20 $(dir $@)$*.log; exit 1; }

build/layout/integrator1.mag: build/layout/bootstrap_switch.mag build/layout/ota1.mag
build/layout/bootstrap_switch.mag build/layout/integrator1.mag: layout/netlist_order.tcl

# Flat extractions that the scripts write beside the layouts, simulated in
# place of the schematics
EXTRACTED := build/layout/integrator1.extracted.spice build/layout/bootstrap_switch.extracted.spice

$(EXTRACTED): build/layout/%.extracted.spice: build/layout/%.mag
	test -s $@

# Stress bench: time-step marker and the terminals of every device
STRESS := build/stress/edges.inc build/stress/save.inc

stress: $(STRESS)

build/stress/edges.inc: iwami_sigma/edges.py iwami_sigma/__init__.py
	mkdir -p $(dir $@)
	$(PYTHON) -m iwami_sigma.edges > $@

# The drawn cells' extractions come first, so they stand in for the
# schematics that the whole-circuit decks include, as they do in the runs.
build/stress/save.inc: $(EXTRACTED) $(wildcard design/*.sp) benches/whole_circuit.inc iwami_sigma/netlist.py
	mkdir -p $(dir $@)
	$(PYTHON) -m iwami_sigma.netlist $(EXTRACTED) $(filter-out design/integrator% design/modulator.sp,$(wildcard design/*.sp)) benches/whole_circuit.inc > $@.part
	mv $@.part $@

$(SEQUENCER): rtl/test_sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<
	yosys -q -p "read_slang $<; synth -top test_sequencer; check -assert"

# What CI runs; the pending list is printed whatever the verdict. The
# configurations run one after another. Run beside the modulator's at a
# lower priority, the drawn cells' gained nothing that could be told from the
# machine's own changes of speed (design notes 4.7).
test: rtl model layout stress pytest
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
speed: rtl layout
	@for corner in tt ss_cold; do \
		$(SIGNOFF) sim $(CONFIG) modulator --corner $$corner --at vin_fs=0.5 --samples 0 > /dev/null; \
		$(PYTHON) -m iwami_sigma.speed build/signoff/iwami_sigma.sim.modulator $$corner || exit 1; \
	done

# Model SNDR at 32 amplitudes and five tones, with the settings of the last
# typical-corner sign-off run (recorded, not a gate)
LINEARITY_SETTINGS ?= build/signoff/iwami_sigma/spec/modulator/tt/model_settings.json

linearity: model
	$(PYTHON) -m iwami_sigma.linearity --settings $(LINEARITY_SETTINGS)

# Mean error and reference ripple at 10 ohm and at 100 ohm with 100 pF on each
# reference, from the schematic and extractions of a sign-off run folder
# (recorded, not a gate)
REFERENCE_RUN ?= build/signoff/iwami_sigma/spec/modulator/tt_vin_fs_0.5

reference: rtl
	$(PYTHON) -m iwami_sigma.reference --run $(REFERENCE_RUN) --out build/reference

# A whole-circuit simulator setting against a tight reference, by the steps,
# gains and counts that its runs identify at tt and ss_cold (recorded, not a
# gate). Each corner's header and netlist come from a modulator sign-off run
# folder, made once. signoff sim exits non-zero for the rows that need the
# model, so only a missing netlist fails here. TOLERANCE_SETTING takes the
# script's options, for example --set xtrtol=7 or --max-step 100n.
TOLERANCE_RUNS    ?= build/tolerance_runs
TOLERANCE_SETTING ?=
TOLERANCE_JOBS    ?= 4

tolerance: rtl layout
	@for corner in tt ss_cold; do \
		ls $(TOLERANCE_RUNS)/$$corner/spec/modulator/*/cells.spice > /dev/null 2>&1 || \
		$(SIGNOFF) sim $(CONFIG) modulator --corner $$corner --at vin_fs=0.5 --samples 0 -j 1 \
			--out $(TOLERANCE_RUNS)/$$corner > $(TOLERANCE_RUNS)_$$corner.log 2>&1; \
		ls $(TOLERANCE_RUNS)/$$corner/spec/modulator/*/cells.spice > /dev/null || exit 1; \
	done
	$(PYTHON) -m iwami_sigma.tolerance --runs $(TOLERANCE_RUNS) --jobs $(TOLERANCE_JOBS) $(TOLERANCE_SETTING)

# The first integrator's characterised steps at +/-0.5 FS, from the full and
# the DC characterisation, against the steps that whole-circuit DC runs
# identify, on the mismatch-free netlist of a typical-corner sign-off run
# folder (recorded, not a gate)
AGREEMENT_RUN ?= build/tolerance_runs/tt/spec/modulator/tt_vin_fs_0.5

agreement: rtl model
	$(PYTHON) -m iwami_sigma.agreement --run $(AGREEMENT_RUN) --out build/agreement

# Datasheet curves from the last sign-off run (recorded, not a gate)
PLOT_RUNS ?= build/signoff

plots: model layout
	$(PYTHON) -m iwami_sigma.plots --runs $(PLOT_RUNS) --out doc/plots

# Each block's shortest bench at the corner crossings (recorded, not a gate)
CROSSING_BENCHES := ron opamp_op stability bs_delay comparator settling startup

crossings: rtl layout
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
		$(SIGNOFF) sim signoff/crossings/crossings.toml $$bench || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
