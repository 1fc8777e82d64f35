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
design/modulator.sp. The sequencer is rtl/test_sequencer.sv.

## 2. Results

@RESULTS@

## 3. Sign-off

The project is judged by `signoff`, the sign-off command that the project
needs installed beside ngspice, Icarus Verilog and Yosys. It reads
signoff/iwami_sigma.toml, which includes the specification's locked rows in
signoff/iwami_sigma.limits.toml, runs every bench at every corner that a row
names, and holds each figure to its limit. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in signoff/pending, which CI prints.

## 4. Use

The two commands below do all set-up.

| Command | Action |
|---|---|
| `make` | Builds the sequencer and runs the typical-corner modulator bench, printing its figures |
| `make test` | What CI runs: builds from source, runs the measurement tests, runs `signoff run` on each configuration in signoff/ and prints signoff/pending |

`make speed` records the CPU time per whole-circuit cycle at tt and ss_cold.
.ci/run installs the Python packages that the project imports (numpy and
pytest) and any missing Debian tools before it calls `make test`.

## 5. Repository

| Folder | Contents |
|---|---|
| design/ | One subcircuit a file: bootstrap_switch, ota1, ota2, comparator, clock_gen, bias, integrator1, integrator2, modulator |
| rtl/ | test_sequencer.sv |
| benches/ | ngspice decks of the benches that signoff runs |
| iwami_sigma/ | Measurements and the modulator command bench |
| tests/ | pytest tests of the measurements |
| signoff/ | Configuration, locked limits and the pending list |
| doc/ | Design review table and design notes |
