=====================
Iwami-Sigma datasheet
=====================

1. Description
==============

Iwami-Sigma is a second-order, single-loop, 1-bit, fully differential
switched-capacitor delta-sigma modulator on SKY130 for a sensor-digitizer
channel. It is clocked at 2.56 MHz and runs at an oversampling ratio of 64 for
a 20 kHz band, from a 1.6 V to 1.95 V supply over -40 C to 125 C. Full scale
(FS) is 1.0 V differential on either side of zero, set by VREFP and VREFN
about VCM = VDD/2. The sampling switches of the first integrator and the input
switches of the second are bootstrapped, so their on-resistance holds across
the whole input range at 1.6 V. The bitstream BS is decimated off chip.

The loop has two delaying integrators. The first takes 1/4 of the input and of
the feedback, and the second takes 1/2 of the first integrator's output and
1/4 of the feedback. This gives a noise transfer function of (1 - z^-1)^2
with unity signal gain. A test pin swaps the input for internal levels of
+3/8 FS and -3/8 FS, and a test sequencer counts the ones at each level.

.. code-block:: text

   INP,INN --[bootstrap_switch]--> Cs1 --> integrator1 (ota1, Cint1) --y1--[bootstrap_switch]--> Cs2a --> integrator2 (ota2, Cint2) --y2--> comparator --> BS
                                    ^                                                             ^                                               |
   VREFP,VREFN ---------------------+--------------- reference switches, selected by v -----------+------------------------- v <------------------+
   CLK --> clock_gen --> P1, P2, P1E, P2E          IBIAS --> bias --> op-amp and comparator currents, VCMI
   TEST, RST_N --> test_sequencer --> TLVL, DONE, FAIL

The capacitors are cap_mim_m3_1 units of 31.25 fF. Their values per side are
listed below.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Units
     - Value per side
     - Role
   * - Cs1
     - 16, in groups of 11 and 5
     - 0.5 pF
     - Input and reference sampling, gains of 1/4
   * - Cint1
     - 64
     - 2.0 pF
     - First integrator
   * - Cs2a
     - 8, in two halves
     - 0.25 pF
     - Samples y1, gain of 1/2
   * - Cs2b
     - 4, in two halves
     - 0.125 pF
     - Reference, gain of 1/4
   * - Cint2
     - 16
     - 0.5 pF
     - Second integrator

2. Pins
=======

The pins of design/modulator.sp are listed below. TLVL is an internal signal
of the sequencer and has no pin.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - Supply
     - 1.6 V to 1.95 V
   * - INP, INN
     - Analog input
     - VCM + vin/2 and VCM - vin/2, with a full scale of vin = 1.0 V either way
   * - VREFP, VREFN
     - Analog input
     - VCM + 0.5 V and VCM - 0.5 V (section 8)
   * - VCM
     - Analog input
     - VDD/2
   * - IBIAS
     - Analog input
     - 10 uA into the pin
   * - CLK
     - Digital input
     - 2.56 MHz, 50% duty cycle, high for sampling
   * - RST_N
     - Digital input
     - Active low, clears both integrators, the comparator latch and the
       test sequencer. Hold low, with CLK running, until at least 11 CLK
       cycles after VDD reaches its operating range. An earlier release
       leaves the op-amp output common modes unsettled, and the first steps
       then settle more slowly than section 4 gives.
   * - TEST
     - Digital input
     - High selects the internal test levels (section 6)
   * - BS
     - Digital output
     - Bitstream, a one for +1 FS, valid 40 ns after CLK rises until the next
       rising edge
   * - DONE, FAIL
     - Digital output
     - Test sequencer result

3. Absolute maximum ratings and operating conditions
====================================================

3.1 Absolute maximum ratings
----------------------------

The ratings below come from the device-voltage rules of the design. No
device may see more than 2.0 V between its gate and any other terminal, and
the supply is simulated up to 1.95 V and no higher. The analog inputs may
reach either rail as an absolute maximum. The stress bench drives them only to
full scale, so device voltages with an input at a rail are not characterised.

.. list-table::
   :header-rows: 1
   :widths: 44 10 10 8 28

   * - Parameter
     - Min
     - Max
     - Unit
     - Note
   * - Supply, VDD to VSS
     -
     - 1.95
     - V
     - Highest supply simulated
   * - Gate-source, gate-drain or gate-bulk voltage of any device
     -
     - 2.0
     - V
     - Not met at ff_hot (section 3.3)
   * - INP, INN, VREFP, VREFN, VCM
     - VSS
     - VDD
     - V
     - Device voltages at the rails are not characterised
   * - CLK, RST_N, TEST
     - VSS
     - VDD
     - V
     -
   * - Temperature
     - -40
     - 125
     - C
     - No wider range is simulated

3.2 Operating conditions
------------------------

The modulator is specified under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.6
     - 1.8
     - 1.95
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - CLK frequency
     -
     - 2.56
     -
     - MHz
   * - VCM
     -
     - VDD/2
     -
     - V
   * - VREFP - VCM and VCM - VREFN
     -
     - 0.5
     -
     - V
   * - IBIAS
     -
     - 10
     -
     - uA
   * - Differential input, INP - INN
     - -0.9
     -
     - 0.9
     - V
   * - Input common mode
     -
     - VCM
     -
     - V

The input range is the largest stable input of section 7, not the full scale.

3.3 Device voltages
-------------------

The stress bench scans every device terminal of the whole modulator at
ff_hot (1.95 V, 125 C) through power-up, full-scale steps against the
opposite reference, two RST_N pulses, and entry to and exit from test mode.
Its figures in the clean-clone CI run of ``signoff run
signoff/iwami_sigma.toml`` are given below, with the first integrator and
the second integrator's sampling switches as extracted layouts and the other
blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 50 12 10 12 16

   * - Figure
     - Measured
     - Unit
     - Limit
     - Status
   * - Largest gate-source, gate-drain or gate-bulk voltage
     - 2.056
     - V
     - 2.0
     - Missed
   * - Largest excursion beyond a rail of a node that drives a gate in a
       fixed well
     - 0.091
     - V
     - 0.03
     - Missed
   * - Largest forward bias of a switched well
     - 0.289
     - V
     - 0.3
     - Met

The largest drain-source voltage, 2.267 V, and the largest junction reverse
voltage, 3.013 V, were printed by the stress bench in the same CI run. They
have no limit.

4. Electrical characteristics
=============================

The characteristics are given over the four corners below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - Typical
   * - ss_cold
     - ss
     - 1.6 V
     - -40 C
     - High
   * - ss_hot
     - ss
     - 1.6 V
     - 125 C
     - High
   * - ff_hot
     - ff
     - 1.95 V
     - 125 C
     - Low

The figures in the table below come from the clean-clone CI run of the
present design (``make test`` in .ci/run, verdict SIGNOFF OPEN for
signoff/iwami_sigma.toml with only the rows of signoff/pending open) that
the README's results table gives. The settling row of the first
integrator's own configuration (signoff/integrator1.toml) gave 132.22 ns and
149.25 ns in the same run. The minimum and maximum are taken over the
corners that the bench column names, and the typical figure is the one at
tt where the run lists it. The source column says what was simulated:

- E, the drawn cells' extractions (first integrator with ota1 and its two
  sampling switches, and the second integrator's sampling switches) with the
  other blocks as schematics
- X, the extracted bootstrap_switch alone
- S, the schematic

.. list-table::
   :header-rows: 1
   :widths: 32 8 8 8 7 8 21 8

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Bench and corners
     - Source
   * - Bitstream mean error at DC inputs of -0.5 FS and +0.5 FS, 256 cycles
     - 0
     - 0
     - 0.0078
     - FS
     - 0.03 max
     - modulator, all corners
     - E
   * - Bitstream mean error at DC inputs of -0.5 FS, 0 and +0.5 FS, 256 cycles
     - 0
     - 0
     - 0
     - FS
     - 0.03 max
     - modulator, tt
     - E
   * - Bitstream mean error at +0.5 FS with device mismatch, four samples
     - 0.0078
     -
     - 0.0156
     - FS
     - 0.03 max
     - modulator, tt
     - E
   * - Test mode result, 1 for pass
     - 1
     - 1
     - 1
     -
     - 1 min
     - testmode, all corners
     - E
   * - Sampling-switch on-resistance, largest from 0 V to VDD
     -
     -
     - 137.2
     - ohm
     - 600 max
     - ron, ss_cold
     - X
   * - First integrator settling to 0.1% of its largest steps, the steps
       after RST_N rises included
     - 132.1
     -
     - 150.5
     - ns
     - 160 max
     - settling, ss_cold and ss_hot
     - E
   * - Lowest summing-node and bottom-plate voltage of the first integrator
     - 0.223
     -
     - 0.275
     - V
     - -0.05 min
     - settling, all corners
     - E
   * - Total power from VDD, references and bias, converting 0.5 FS
     -
     - 187.5
     -
     - uW
     - 500 max
     - power, tt
     - E
   * - Clock cycles after a 2 us supply ramp until both op-amp output
       common modes stay within 50 mV of VCM
     - 0
     -
     - 5
     - cycles
     - 32 max
     - startup, all corners
     - E
   * - Op-amp open-loop DC gain
     - 64.5
     -
     - 66.1
     - dB
     - 60 min
     - opamp_op, ss_cold and ff_hot
     - S
   * - Op-amp open-loop DC gain with device mismatch, ten samples
     - 64.0
     -
     - 66.7
     - dB
     - 60 min
     - opamp_op, tt
     - S
   * - Op-amp input offset with device mismatch, ten samples
     - 0.30
     -
     - 4.56
     - mV
     - 5 max
     - opamp_op, tt
     - S
   * - Op-amp open-loop DC gain with its output clamp, outputs at the peak
       swing of a 0.8 FS tone (0.84 V on y1, 0.9 V on y2)
     - 58.2
     -
     - 64.2
     - dB
     - 60 min
     - opamp_op, ss_cold and ff_hot (not met, ota2 at ff_hot)
     - S
   * - Smallest Vds - Vdsat of the saturated op-amp devices
     - 0.100
     -
     - 0.349
     - V
     - 0.05 min
     - opamp_op, ss_cold and ff_hot
     - S
   * - Differential phase margin of each op-amp in each phase
     - 67.7
     -
     - 91.7
     - deg
     - 60 min
     - stability, all corners
     - S
   * - Common-mode phase margin of each op-amp
     - 107.5
     -
     - 119.9
     - deg
     - 45 min
     - stability, all corners
     - S
   * - Shift of the comparator threshold toward its previous decision, y2
       held at +/-0.3 V or +/-0.9 V for two decisions and then moved within
       the integrating phase
     - 0
     -
     - 0.25
     - mV
     - 5 max
     - comparator, all corners
     - S

The mean error counts in steps of one bit in 256 cycles, 0.0078 FS. The
comparator bench bisects each threshold to 0.25 mV, so a shift of 0.25 mV is
one step of its search. The op-amp fixture carries the integrator's output
clamp, whose device mismatch adds to the input offset with mismatch (3.36 mV
before the clamp was in the fixture). On their extracted layouts, ota1 gave
65.8 dB of gain at ss_cold and 66.1 dB at ff_hot in the drawn cells' own
configurations of the same run.

The bitstream mean error of every transistor run at a DC input is shown
below.

.. image:: plots/dc_error.png

The first integrator's output on the settling bench's steps, and the error
of its slowest step against the same step with its integrating phase held
twice as long, are shown below. Both come from the extracted first
integrator. The run that drew each curve is listed in the plots folder.

.. image:: plots/settling_steps.png

.. image:: plots/settling_error.png

The on-resistance of the extracted bootstrap_switch, with OUTA and OUTB
joined, over 17 input levels from 0 V to VDD at ss_cold is shown below.

.. image:: plots/ron.png

No noise figure is given. The devices of ngspice are silent in transient, and
the noise of the clocked circuit is only estimated from .noise for the model.

4.1 Conversion (model)
----------------------

The peak SNDR is taken from the real-number model, with every parameter
characterised on transistors at the same corner by the modulator bench (the
first integrator extracted, the other blocks schematics). The model is run
at 13 amplitudes from -20 dBFS to -1 dBFS with a 4.9 kHz tone, 2^17 cycles
each and eight noise seeds at each amplitude, and the SNDR is read after
sinc3 decimation by 16 over 20 Hz to 20 kHz with a 4-term Blackman-Harris
window, from the signal and noise powers averaged over the seeds. The
comparator's offset and hysteresis are read after y2 has been held at
+/-0.3 V for two decisions and moved within the integrating phase. The
figures below come from the full characterisations of the CI run of the
README's results table (commit 6411abd, two cores).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Limit
   * - Peak SNDR, dB
     - 69.89
     - 69.35
     - 70.20
     - 70.02
     - 68 min (74 stretch)
   * - Single seeds at the peak, standard deviation, dB
     - 0.53
     - 0.37
     - 0.31
     - 0.30
     -
   * - Amplitude at the peak, dBFS
     - -5
     - -6
     - -5
     - -4
     -
   * - Worst third harmonic, dBc (at -1 dBFS)
     - -60.5
     - -60.3
     - -60.7
     - -60.6
     -
   * - Model ones at +3/8 FS and -3/8 FS in test mode
     - 88, 41
     - 88, 39
     - 88, 41
     - 88, 41
     - 88 and 40, within 4
   * - Comparator offset and hysteresis, mV
     - 0, 0.5
     - 0.25, 0
     - 0, 0.5
     - 0, 0.5
     -
   * - Sample noise per sample, kT/C and ota1 (estimates), uV rms
     - 182, 179
     - 149, 158
     - 194, 188
     - 228, 208
     -

The extracted netlists are written in one sorted order, so every clone
simulates the same netlist. The plots below were drawn from an earlier
complete run with the single-stage comparator preamplifier, whose peaks were
single records.

The stretch row of 74 dB is not met, and it lies above the 70.5 dB that the
ideal loop gives with this tone and sample noise. SNDR against amplitude at
each corner and the output spectrum at the tt peak are shown below.

.. image:: plots/sndr_sweep.png

.. image:: plots/spectrum.png

5. Timing
=========

CLK high is phase 1, in which the first integrator samples the input and the
second samples y1, and the comparator latches on the rising edge of P1E. CLK
low is phase 2, in which both integrators take charge from their sampling
capacitors and from the reference switches that the bit selects. The early
phases P1E and P2E open the bottom-plate switches ahead of the top-plate
switches. The test sequencer changes TLVL on the falling edge of CLK, so the
test switches see a steady level through the next phase 1.

The timing figures are listed below. Budgets are design targets of the clock
generator, and the measured figures name their run. BS holds its bit until
the next rising edge of CLK.

.. list-table::
   :header-rows: 1
   :widths: 36 9 9 9 7 30

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - CLK period
     -
     - 390.625
     -
     - ns
     - 2.56 MHz
   * - Non-overlap of P1 and P2
     - 2
     -
     - 8
     - ns
     - Budget. 2.44 ns smallest at ff_cold_high in the crossings run
       (design notes, section 5), schematic
   * - Lead of the early phases
     - 1
     -
     -
     - ns
     - Budget, not measured
   * - Width of each phase
     - 180
     -
     -
     - ns
     - Budget, not measured
   * - Delay from CLK rising to BS at VDD/2, into 100 ohm and 2 pF
     -
     -
     - 40
     - ns
     - Limit. 20.83 ns at ss_cold in the CI run (bs_delay, schematic),
       18.1 ns at ss_cold_passive_low in the crossings run

Every whole-circuit bench ramps the supply over 2 us with CLK running and
RST_N low and releases RST_N a quarter period into cycle 16, and a DC run
counts 256 cycles from cycle 18. After a 2 us supply ramp, which ends in
cycle 5, the op-amp output common modes settle within 5 cycles of the end of
the ramp (start-up bench). Those 5 cycles are not the wait before RST_N may
rise, which section 2 gives.

6. Test mode
============

With TEST high, the input pins are set aside and integrator1 samples an
internal level of +3/8 FS or -3/8 FS, made by capacitor ratios and chosen by
TLVL. The test sequencer (rtl/test_sequencer.sv) counts on the falling edge
of CLK. RST_N low clears it with TLVL high, and from the release of RST_N it
steps through the sequence below. If TEST rises while RST_N is high, the
first falling edge after it takes the place of the reset, and the sequence
follows from there.

.. list-table::
   :header-rows: 1

   * - Falling CLK edges after RST_N rises
     - TLVL
     - Action
   * - 1 to 16
     - +3/8 FS
     - Settling
   * - 17 to 144
     - +3/8 FS
     - Ones counted, 88 expected
   * - 145 to 160
     - -3/8 FS
     - Settling
   * - 161 to 288
     - -3/8 FS
     - Ones counted, 40 expected
   * - 288
     - -3/8 FS
     - DONE rises

FAIL rises if either count is more than 4 from 88 or 40, and is valid once
DONE is high. The ideal loop gives both counts within 2 from any starting
state. With TEST high from power-up and RST_N released in cycle 16, the test
ends within 304 cycles. In the CI run the testmode bench, with the whole
modulator on transistors and the sequencer in the loop, reported a pass at
every corner, with counts of 87 and 41 (86 and 42 at tt).

7. Largest stable input and overload recovery
=============================================

The ideal loop is stable up to about 0.9 FS and overloads above it. At
exactly +1 FS or -1 FS it rests at y1 = 0.5 FS and y2 = 0 with no margin, so
one comparator decision taken the wrong way sends y2, then y1, to the rails.
At 0.8 FS the ideal loop swings y1 up to 0.84 FS and y2 up to 0.9 FS.

One DC run at +0.8 FS on transistors is recorded (``signoff sim
signoff/iwami_sigma.toml modulator --corner ff_hot --at vin_fs=0.8``, on the
schematic with the output clamps and the earlier single-stage comparator
preamplifier, design notes section 6). Its figures
against the ideal loop are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors
     - Ideal loop
   * - Mean error
     - 0.0031 FS
     - 0.0031 FS
   * - Peak of y1
     - 0.852 FS
     - 0.700 FS
   * - Peak of y2
     - 1.138 FS
     - 0.750 FS

No clipping was seen in that run. A tone at 0.8 FS has not been run on
transistors.

Beyond 0.9 FS the integrator outputs are held by output_clamp, two
diode-connected NMOS devices in series each way across each integrator
output. At ff_hot a clamp conducts 24 nA at the 0.9 V differential peak of
normal operation, 1 uA at 1.2 V and 10 uA at 1.5 V. In a stress run on the
schematic at ff_hot with the clamps in place (design notes, section 2.5) the
overloaded y2 rested at 1.3 V to 1.45 V, and every op-amp output stayed at
least 0.13 V inside the rails. The modulator bench's characterisation drives
both integrators onto their clamps at every corner, and in the clean-clone
CI run of the present design y1 rested at 1.47 FS to 1.61 FS and y2 at
1.39 FS to 1.51 FS (extracted first integrator, lowest at ss_hot). The model
holds its outputs at those levels.

An overloaded loop is reset by RST_N, which clears both integrators and the
comparator latch. The stress bench takes RST_N low for one cycle in cycle 28,
with the input at -1 FS and the integrators clamped, and again in cycle 51
after test mode, and scans the device voltages through both pulses. The
benches count from 16 cycles after RST_N rises. The loop states after those
pulses, and the cycles that the loop needs to recover without a reset once
the input returns below 0.9 FS, are not characterised.

8. Reference and bias requirements
==================================

The full scale is VREFP - VREFN, so the conversion gain follows the reference
directly, untrimmed. Every bench drives the reference and bias pins as listed
below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Level
     - Bench source
   * - VREFP
     - VCM + 0.5 V
     - 10 ohm
   * - VREFN
     - VCM - 0.5 V
     - 10 ohm
   * - VCM
     - VDD/2
     - 100 ohm
   * - IBIAS
     - 10 uA into the pin
     - Current source with 10 Mohm shunt, through 1 kohm

The bias block mirrors IBIAS to every op-amp and comparator current and makes
VCMI (about 0.6 V, decoupled on chip) for the op-amp inputs and the bottom
plates. The power bench prints the average and peak current of VREFP and
VREFN and the reference and bias shares of the power, but those figures are
not recorded in the CI run's table or the design notes, so none is given
here. The total power of 187.5 uW at tt includes them.

Besides the benches' 10 ohm sources, the references have been run from 100 ohm
sources with 100 pF from each of VREFP and VREFN to ground (``make
reference``, schematic with the extracted first integrator and switches and
the earlier single-stage comparator preamplifier, tt, 1.8 V and 27 C). Over
256 counted cycles the bitstream mean error was 0.0078 FS (one count) at +0.5
FS and 0 at -0.5 FS, against 0 at both inputs with the 10 ohm sources and a
limit of 0.03 FS. The largest deviation of VREFP - VREFN from its mean, a
droop about 8 ns after CLK falls, was 9.2 mV with 100 ohm and 100 pF and 15.3
mV with 10 ohm and no capacitor. A source of up to 100 ohm with 100 pF of
decoupling on each reference is therefore allowed. Higher source impedances,
less decoupling and the other corners have not been run.

9. Layout
=========

bootstrap_switch, ota1 and integrator1 are drawn in Magic by scripts under
layout/. integrator1 places ota1 and two bootstrap_switch instances beside a
15 x 15 array of MIM units, which holds Cint1 and both Cs1 groups of each
side, each group centred on the array, with dummies around them. Every other
block is a schematic. The drawn cells passed DRC in KLayout's and Magic's
rules, LVS in Netgen and extraction in the clean-clone CI runs, and their
areas are listed below. ota1's figure comes from the run before the first
integrator was redrawn, because ota1's configuration had not run yet in the
run of the present layout.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - State
   * - bootstrap_switch
     - 351 um2
     - Signed off
   * - ota1
     - 7382 um2
     - Signed off
   * - integrator1
     - 45699 um2
     - Signed off in the clean-clone CI run of the present layout

The layout of integrator1 is shown below, rendered by ``make plots`` from
build/layout/integrator1.mag.

.. image:: plots/layout_integrator1.png

10. Open items
==============

The rows and parts below are not met or not built, as listed in the pending
list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - Stretch SNDR (74 dB)
     - 69.85 dB to 70.22 dB on the model, averaged over eight seeds (section 4.1), a stretch row that
       gates nothing
   * - Gate voltage of any device (2.0 V)
     - 2.056 V at ff_hot with the extracted first integrator (2.010 V on
       the schematic), from the select gates kicked by the reset and
       test-level edges and from the recharge PMOS of the bootstrapped
       switches at turn-on with the input at full scale
   * - Gate-node excursion beyond a rail (0.03 V)
     - 0.091 V at ff_hot, the select output S4B when RST rises, and S4B
       and S2B when TH or TL switches at test entry
   * - Op-amp gain with its clamp at the peak swing (60 dB)
     - 58.17 dB for ota2 at 0.9 V and ff_hot (63.98 dB without the clamp);
       three other clamps tried, design notes 3.4
   * - Characterisation time of one corner (60 s)
     - About 110 CPU seconds at tt
   * - CI time
     - 283 CPU minutes and 84 minutes of wall time in the clean-clone run
       on four threads, against 200 CPU minutes and 120 minutes; the rows
       as locked need about 177 CPU minutes of whole-circuit runs and
       characterisations alone (design notes 4.3)
