# Iwami-Sigma

Iwami-Sigma is a second-order, single-loop, 1-bit, fully differential
switched-capacitor delta-sigma modulator on SKY130 for a sensor-digitizer
channel. It is clocked at 2.56 MHz and runs at OSR 64 for a 20 kHz band, from
a 1.6 V to 1.95 V supply over -40 C to 125 C. Full scale is +/-1.0 V
differential about VCM = VDD/2, set by the reference pins VREFP and VREFN. The
sampling switches and the second integrator's input switches are
bootstrapped, so their on-resistance holds across the whole input range at
1.6 V. A test pin swaps the input for internal levels of +/-3/8 FS, and a
SystemVerilog sequencer counts the ones at each level.

## 1. Block diagram

```
 INP,INN --[bootstrap_switch]--> Cs1 --> integrator1 (ota1, Cint1) --y1--[bootstrap_switch]--> Cs2a --> integrator2 (ota2, Cint2) --y2--> comparator --> BS
                                  ^                                                             ^                                               |
 VREFP,VREFN ---------------------+--------------- reference switches, selected by v -----------+------------------------- v <------------------+
 CLK --> clock_gen --> P1, P2, P1E, P2E          IBIAS --> bias --> op-amp and comparator currents, VCMI
 TEST, RST_N --> test_sequencer (Icarus through d_cosim) --> TLVL, DONE, FAIL
```

Each block is one SPICE subcircuit under design/. The top level is
design/modulator.sp. The sequencer is rtl/test_sequencer.sv. The first
integrator (design/integrator1.sp), with its op-amp ota1 and its two
bootstrapped sampling switches, is drawn in Magic by the scripts under
layout/, and every whole-circuit run and the settling bench simulate its flat
extraction. The second integrator's sampling switches are extractions of the
drawn bootstrap_switch.

## 2. Results

The table below is spec/table.md of `signoff run signoff/iwami_sigma.toml`, as
`make test` ran it in .ci/run on a clean clone of the present design (verdict
SIGNOFF OPEN, with every open row listed in signoff/pending, so .ci/run
exits 0). In every whole-circuit run and in the settling bench, the first
integrator (with ota1 and its two sampling switches) and the second
integrator's sampling switches are their extracted layouts, with
capacitance only. The other blocks are schematics, so signoff marks those
rows "on the schematic". switch_ron is judged on the extracted switch alone.
The op-amp rows (gain, headroom, mismatch, stability) judge the schematics of
ota1 and ota2, because those benches read devices by name. The peak SNDR
comes from the real-number model with each corner's block figures, which the
modulator bench characterises on the same netlists. The rows that are not
met are listed with their reasons in signoff/pending, and the design notes
give the attempts made on each.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak SNDR in the 20 kHz band, model with this corner's block parameters | at least 68 | 69.355 | dB | ss_cold | 69.355 | 70.197 | met on the schematic |
| Peak SNDR in the 20 kHz band, stretch goal | at least 74 | 69.355 | dB | ss_cold | 69.355 | 70.197 | missed on the schematic (stretch) |
| Bitstream mean error at DC inputs of -0.5 and +0.5 FS over 256 cycles, transistors | at most 0.03 | 0.00781 | FS | ss_cold vin_fs=0.5 | 0 | 0.00781 | met on the schematic |
| Bitstream mean error at DC inputs of -0.5, 0 and +0.5 FS over 256 cycles, transistors, typical corner | at most 0.03 | 0 | FS | tt vin_fs=-0.5 | 0 | 0 | met on the schematic |
| Bitstream mean error at +0.5 FS over 256 cycles with device mismatch, transistors | at most 0.03 | 0.01562 | FS | tt vin_fs=0.5 sample 2 | 0.00781 | 0.01562 | met on the schematic |
| Ones density of the model against the transistors over the same 256-cycle runs | at most 0.02 | 0.00391 |  | ss_cold vin_fs=0.5 | 0 | 0.00391 | met on the schematic |
| Test mode reports pass (counts of 88 and 40 within 4), transistors | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Sampling-switch on-resistance from 0 V to VDD, extracted once drawn | at most 600 | 137.2 | ohm | ss_cold | 137.2 | 137.2 | met |
| Largest gate-source, gate-drain or gate-bulk voltage of any device at any instant | at most 2 | 2.0564 | V | ff_hot | 2.0564 | 2.0564 | missed on the schematic |
| First integrator settling to 0.1% of its step, extracted once drawn | at most 160 | 150.54 | ns | ss_hot | 132.08 | 150.54 | met on the schematic |
| Total power from VDD, references and bias while converting | at most 500 | 187.48 | uW | tt | 187.48 | 187.48 | met on the schematic |
| Differential loop phase margin of each op-amp in each clock phase with its real load | at least 60 | 67.734 | deg | ff_hot | 67.734 | 91.65 | met on the schematic |
| Common-mode loop phase margin of each op-amp with its switched-capacitor feedback | at least 45 | 107.47 | deg | ff_hot | 107.47 | 119.92 | met on the schematic |
| Clock cycles after the supply ramp until both op-amp output common modes stay within 50 mV of VCM | at most 32 | 5 | cycles | ss_cold | 0 | 5 | met on the schematic |
| Failures of the self-checking sequencer bench around the model and of the reset test | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack of the routed sequencer at its slow and fast corners with a 5% derate | at least 0 | 0.2126 | ns | tt | 0.2126 | 0.2126 | met |
| Routing, antenna and design-rule violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Open-loop DC gain of each op-amp at its operating point (R3) | at least 60 | 64.541 | dB | ss_cold | 64.541 | 66.063 | met on the schematic |
| Smallest Vds - Vdsat of the saturated op-amp devices (R3) | at least 0.05 | 0.099941 | V | ss_cold | 0.099941 | 0.34926 | met on the schematic |
| Open-loop DC gain of each op-amp with its output clamp, outputs at the peak swing of a 0.8 FS tone (Q12) | at least 60 | 58.171 | dB | ff_hot | 58.171 | 64.155 | missed on the schematic |
| Lowest summing-node and bottom-plate voltage of the first integrator on its largest steps (R1) | at least -0.05 | 0.22333 | V | ss_hot | 0.22333 | 0.27528 | met on the schematic |
| Largest forward bias of a switched well against any terminal (R2) | at most 0.3 | 0.2887 | V | ff_hot | 0.2887 | 0.2887 | met on the schematic |
| Largest excursion beyond a rail of a node that drives a gate in a fixed well (R5) | at most 0.03 | 0.0978 | V | ff_hot | 0.0978 | 0.0978 | missed on the schematic |
| Delay from CLK rising to a valid BS into its pin load (R9) | at most 40 | 20.833 | ns | ss_cold | 20.833 | 20.833 | met on the schematic |
| Largest shift of the comparator threshold toward its previous decision, y2 held at +/-0.3 V or +/-0.9 V for two decisions, then moved in phase 2 | at most 5 | 0.25 | mV | tt | 0 | 0.25 | met on the schematic |
| Open-loop DC gain of each op-amp with device mismatch (Q7) | at least 60 | 63.965 | dB | tt sample 2 | 63.965 | 66.692 | met on the schematic |
| Input offset of each op-amp with device mismatch (Q7) | at most 5 | 4.5557 | mV | tt sample 8 | 0.30148 | 4.5557 | met on the schematic |
| First integrator settling to 0.1% on the first steps after RST_N rises (Q3) | at most 160 | 150.54 | ns | ss_hot | 132.08 | 150.54 | met on the schematic |

The drawn cells' own configurations reached SIGNOFF PASS in the same run:
bootstrap_switch (137.2 ohm, with its planted layout fault caught), ota1
(65.8 dB and 66.1 dB of gain at ss_cold and ff_hot on its extraction) and
integrator1 (settling of 132.22 ns at ss_cold and 149.25 ns at ss_hot on its
extraction). The four planted faults of the modulator configuration were
caught. The run of commit 6411abd took 51 min 39 s of wall time and
100 CPU minutes on two cores (`taskset -c 0,1`, empty HOME), within the
100 minutes that a CI run may take (design notes 4.8).

Each amplitude's SNDR is read from the noise and distortion powers averaged
over eight noise seeds, and the spread of single seeds is printed beside the
peak: a standard deviation of 0.30 dB to 0.53 dB at the peak over the four
corners. The model takes the comparator's offset and hysteresis as read
after y2 has been held at +/-0.3 V and moved within the integrating phase.

## 3. Sign-off

The project is judged by `signoff`, the sign-off command that the project
needs installed beside ngspice, Icarus Verilog and Yosys. It reads
signoff/iwami_sigma.toml, which includes the specification's locked rows in
signoff/iwami_sigma.limits.toml, runs every bench at every corner that a row
names, and holds each figure to its limit. signoff/bootstrap_switch.toml,
signoff/ota1.toml and signoff/integrator1.toml check each drawn cell (DRC in
KLayout's and Magic's rules, LVS in Netgen, extraction) and judge one row on
its extraction. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in signoff/pending, which CI prints.

## 4. Use

The two commands below do all set-up.

| Command | Action |
|---|---|
| `make` | Builds the sequencer, the model and the layouts and runs the typical-corner modulator bench, printing its figures |
| `make test` | What CI runs: builds from source, runs the measurement tests, runs `signoff run` on each configuration in signoff/ and prints signoff/pending |

`make` ends with the status of `signoff sim`. `make speed` records the CPU
time per whole-circuit cycle at tt and ss_cold, `make crossings` runs each
block's shortest bench at the corner crossings of
signoff/crossings/crossings.toml, `make linearity` runs the model at 32
amplitudes and five tone frequencies with the settings of the last
typical-corner sign-off run, `make reference` runs the whole modulator at tt
with 10 ohm and with 100 ohm and 100 pF on each reference, and `make plots`
draws the datasheet's curves from a sign-off run. `make tolerance` judges a
whole-circuit simulator setting (for example `TOLERANCE_SETTING="--set
xtrtol=2"`) by the steps, gains and counts that its runs identify at tt and
ss_cold against a tight reference, and `make agreement` compares the
characterised first-integrator steps with those of whole-circuit runs at
+/-0.5 FS. None of them gates CI. `make logic` and `make flow` run
the sequencer's bench and flow on their own.
`python3 -m iwami_sigma.steps TABLE DECK --log LOG` shows where a transient's
step control rejected time points. It reads the accepted points of a wrdata
table, takes the steps that a rejection shortened, leaves out those that the
deck's PULSE and PWL corners shortened, and counts them by phase in the clock
cycle beside the log's rusage figures.
.ci/run installs the Python packages that the project imports (numpy, scipy
and pytest) and any missing Debian tools (make, Icarus Verilog, Verilator,
ngspice, Magic, Netgen, KLayout, Yosys) before it calls `make test`. It
needs the SKY130 PDK under $PDK_ROOT, OpenROAD and the OpenROAD flow scripts
under $FLOW_HOME.

## 5. Repository

| Folder | Contents |
|---|---|
| design/ | One subcircuit a file: bootstrap_switch, ota1, ota2, comparator, clock_gen, bias, output_clamp, integrator1, integrator2, modulator |
| layout/ | Magic scripts of the drawn cells: bootstrap_switch, ota1, integrator1 |
| rtl/ | test_sequencer.sv |
| model/ | Real-number model of the loop and its clock and input bench |
| flow/ | Stock OpenROAD flow of the sequencer on sky130hd and its timing figures |
| benches/ | ngspice decks of the benches that signoff runs, and the sequencer's SystemVerilog benches |
| iwami_sigma/ | Measurements, the corner characterisation, the model runner and the command benches |
| tests/ | pytest tests of the measurements, test inputs (cases/) and planted faults (faults/) |
| signoff/ | Configurations (the modulator, and one of kind analog for each drawn cell), locked limits, the pending list, and the crossings configuration outside CI |
| doc/ | Datasheet with its plots, design review table and design notes |
