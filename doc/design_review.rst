=====================================
Iwami-Sigma design review findings
=====================================

1. Scope
========

The architecture was reviewed before design work by readers who had only the
specification and the architecture. Each finding below was shown with a failing case
and led to a change of the architecture. A second review added case S1, and
a review of the first cut, read as netlists, benches and run logs, added Q1
to Q12. A review of the model, the drawn core and the datasheet, which also
reran the clean-clone CI, the model over eight noise seeds, three other
mismatch draws and the whole-circuit deck with seven simulator settings,
added T1 to T21. A comparison of the comparator alone with the running loop
added T22. No limit was eased for any of them. Cases T6 to T10, T12,
T13 and T16 to T19 belong to the device-stress and offset work that is not
done yet, and their rows say so.

2. Findings
===========

The table gives each finding, its severity, the fix and the bench or test that
covers it. A row that names a bench means the bench is part of CI, and its
figure is printed at the corners that its row lists in
signoff/iwami_sigma.toml.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 1.95 V and +0.5 FS with v = -1, the Cs1 top plate steps -0.75 V and
       pulls the summing node to -0.15 V when VCMI is 0.3 V, so the on
       summing-node NMOS sees over 2.0 V. The bottom plate takes a similar kick
       in the sampling phase.
     - high
     - VCMI is 0.6 V and decoupled in the bias block. The bottom-plate and
       summing-node switches (W = 10 um) are much stronger than the
       bootstrapped top-plate switch.
     - stress bench (FS steps against the opposite reference, 20 ps steps at
       clock edges, row gate_stress); settling bench prints vsum_min_v, held
       to -50 mV at every corner by row summing_node_low
   * - R2
     - In the bootstrapped switch, a gate rising before the well gives 3.1 V
       gate-bulk, a well jumping to IN while an output still holds the
       opposite reference forward-biases the well by 1.0 V, and a well pulled
       down before the gate discharges gives 3.2 V.
     - high
     - The well follows the boosted gate driver and is pulled to VSS only
       after the gate has fallen (section 3 of the datasheet).
     - stress bench prints vgate_max_v (row gate_stress) and well_fwd_max_v
       (row well_forward, 0.3 V) at ff_hot
   * - R3
     - A regular-Vt PMOS pair at 0.3 V input common mode leaves 30 mV for the
       tail at ss_cold, and an lvt pair with its bulk on its source falls into
       triode at ff_hot.
     - high
     - pfet_01v8_lvt input pair with its n-well at VDD, input common mode
       VCMI = 0.6 V.
     - opamp_op bench prints a0_db and vds_margin_min_v (rows opamp_gain and
       opamp_headroom at ss_cold and ff_hot); stability rows
   * - R4
     - Counting from cycle 32 could start with the integrators at the rails,
       giving 0.031 FS of mean error and a first test count of 93.
     - medium
     - RST_N clears both integrators, the comparator latch and the sequencer.
       Benches release RST_N at cycle 16, 11 cycles after the supply ramp
       and about 5 after the latest start-up seen at any corner (5 cycles).
       A DC run counts from cycle 18, with both integrators cleared by the
       reset. The sequencer waits 16 cycles before each count.
     - modulator bench prints y1_first_fs and y2_first_fs; testmode bench runs
       with TEST high from power-up (row test_mode)
   * - R5
     - A comparator node precharged to VDD couples about 0.1 V above VDD onto
       the gate it drives, so that NMOS sees 2.05 V at 1.95 V.
     - medium
     - Every node that drives a gate in a fixed well stays within 30 mV of the
       rails.
     - stress bench prints gate_node_rail_excess_v (row gate_node_rails) from
       every MOSFET gate, with 20 ps steps at clock edges
   * - R6
     - The CI budget counted only some whole-circuit runs and came out 50%
       low.
     - medium
     - The budget is counted in whole-circuit cycles at 1.6 s a cycle, and the
       measured rate is recorded. Simulator settings, not rows, are cut when
       the rate is too high.
     - ``make speed``, recorded in the design notes with the CI wall time
   * - R7
     - Equalising the second integrator's sampling capacitors through a
       bootstrapped switch forward-biases its well by 1.0 V.
     - medium
     - Cs2a and Cs2b are split in halves taken to VREFP and VREFN, whose
       average is VCM, so no mid-rail switch is needed.
     - stress bench well scan covers the second integrator's switches; rows
       dc_mean and dc_mean_typical
   * - R8
     - The power budget left 1 uW for switching against 12 uW of clock lines.
     - low
     - 300 uW target with the static current near 145 uA, and every part
       listed.
     - power bench prints supply_uw, static_uw, switching_uw, reference_uw
       and bias_uw beside total_uw (row power)
   * - R9
     - BS could not be valid 20 ns after CLK at ss_cold.
     - low
     - BS is valid 40 ns after CLK rises.
     - bs_delay bench at ss_cold (row bitstream_delay)
   * - R10
     - The second op-amp's feedback factor is 0.57, not 0.74.
     - low
     - Stated per op-amp.
     - stability bench prints pm_deg for each op-amp in each phase (row
       stability_differential)
   * - S1
     - A cubic charge error of 0.08x^3 FS in the first integrator passes the
       DC-mean, agreement and settling rows, yet gives -39 dBc of third
       harmonic at 0.75 FS, while a model with linear errors only still shows
       about 70 dB SNDR.
     - high
     - The model must take the first integrator's charge per cycle from a
       transistor run at each corner, at several inputs and both bit values,
       with its fitted nonlinearity, and the SNDR run uses a tone below
       6.6 kHz so that the third harmonic falls in band.
     - modulator command bench: benches/integrators.sp fits a cubic charge
       for each bit from seven inputs at every corner, and the model's SNDR
       sweep uses a 4.9 kHz tone (row sndr_peak)
   * - Q1
     - At +1 FS one comparator decision taken the wrong way sends y2, then
       y1, to the rails, and the phase edges kick the outputs 0.12 V past
       them, which gives 2.095 V on the comparator input pair and the CMFB
       switches at ff_hot.
     - high
     - Each integrator output carries output_clamp, two diode-connected NMOS
       in series each way, which conducts above about 1.4 V of differential
       output at ff_hot and keeps an overloaded output about 0.2 V inside the
       rails. The stress bench lists the five worst devices or nodes of each
       figure with their instants.
     - stress bench at ff_hot (rows gate_stress and gate_node_rails, still
       open in signoff/pending for the mechanisms Q9 and the bootstrapped
       switch's turn-on, section 3.1 of the design notes)
   * - Q2
     - With y1 at a rail the second integrator's bootstrapped switch forward
       biases its recharge PMOS n-well by 0.311 V.
     - medium
     - Mended with Q1: y1 stays clear of the rails. The largest well forward
       bias is now that of the first integrator's switches at power-up.
     - stress bench (row well_forward, met)
   * - Q3
     - After RST_N rises the summing nodes sit 0.15 V above VCMI and the first
       steps take 193 ns at ss_cold.
     - high
     - The reset switches on the summing nodes were regular-Vt NMOS with
       0.9 V of drive at ss_cold and did not hold the nodes, so the op-amp sat
       saturated in reset. They are now low-Vt and twice as wide. The
       settling bench releases RST_N seven cycles after the supply ramp, once
       the output common modes have settled.
     - settling bench at ss_cold and ss_hot (row settle_after_reset)
   * - Q4
     - CI took about 200 CPU minutes before extraction, the model and the
       faults were added.
     - high
     - KLU in every whole-circuit transient, looser tolerances checked
       against tight runs, a shorter held-phase settling run, and rows kept
       whole.
     - design notes, section on simulation speed; the clean-clone run of the
       present design took 283 CPU minutes, above the cap, which the rows
       as locked put out of reach (design notes 4.3), and stands in
       signoff/pending
   * - Q5
     - The stress scan reported no drain-source or junction reverse voltage.
     - medium
     - The scan prints vds_max_v and junction_reverse_max_v with the worst
       devices and their instants.
     - stress bench; tests/test_stress.py
   * - Q6
     - The reference impedance that the modulator tolerates is not known.
     - medium
     - The power bench prints the average and peak current of VREFP and
       VREFN, and one run at 100 ohm with 100 pF on each reference sets the
       datasheet's reference requirement.
     - power bench; the recorded run at 100 ohm with 100 pF (make reference,
       design notes 6.1)
   * - Q7
     - The op-amps' gain rests on a small difference of two conductances, and
       mismatch was never simulated.
     - medium
     - A0 and input offset of each op-amp with ten mismatch samples at tt.
       ota2's start-up bleed now uses four times the area for the same
       current, which brought its worst offset from 5.2 mV to under 2 mV.
     - opamp_op bench (rows opamp_gain_mismatch and opamp_offset)
   * - Q8
     - No RST_N pulse during overload or after it.
     - medium
     - The stress bench pulses RST_N low in cycle 28, with the input at
       -1 FS and the integrators clamped, and again in cycle 51.
     - stress bench
   * - Q9
     - At test entry a fast TH or TL edge lifts S4B and S2B above VDD through
       the gate overlap of their devices.
     - high
     - A 20 fF capacitor on each select output cut the excursion from 73 mV
       to 54 mV. The remaining excursion is open.
     - stress bench (row gate_node_rails, open)
   * - Q10
     - The modulator command pasted design/integrator1.sp after the listed
       netlist, so a drawn integrator1 would not be simulated.
     - high
     - The command drops from its own text every subcircuit that
       $SIGNOFF_NETLIST defines, and refuses a deck that defines a cell twice.
       integrator1 is a listed cell.
     - tests/test_deck.py
   * - Q11
     - settle_ns timed only steps 16 cycles after the reset, each against its
       value 1 ns before CLK rises.
     - high
     - settle_ns is the worst over every timed step, those right after the
       reset included, each timed against the same step with its integrating
       phase held twice as long. A step still moving at the phase end
       reads the whole window.
     - settling bench; tests/test_settling.py
   * - Q12
     - A clamp could clip the 0.84 FS peak of y1 at a 0.8 FS tone while the DC
       rows pass.
     - medium
     - The modulator bench prints the ideal loop's peaks beside the measured
       ones, and one run at +0.8 FS is recorded in the design notes. Each
       corner's clamp levels are characterised on transistors and limit the
       model's outputs. Row opamp_gain_swing judges each op-amp's gain with
       its clamp at the peak swing at ss_cold and ff_hot; it is not met at
       ff_hot (design notes 3.4).
     - modulator bench; opamp_op bench (row opamp_gain_swing, in
       signoff/pending)
   * - T1
     - The clean-clone CI took 254 CPU minutes and 80 minutes on four hardware
       threads, which is at least 127 minutes on two cores of that machine
       against CI's limit of 120.
     - high
     - Each bench is budgeted first, the characterisations and the rejected
       time points are cut, and the clean-clone run is measured on two cores.
     - open: a ``taskset -c 0,1`` clean-clone run stopped after 25 minutes
       gave the budget of design notes section 4.6, which does not close
       (ci_cpu_time in signoff/pending)
   * - T2
     - Magic wrote the extracted elements in another order in each clone, which
       moved the fitted charges by 2e-5 and the peak SNDR by 0.5 dB.
     - medium
     - The layout scripts sort and renumber the extracted elements.
     - tests/test_layout.py builds the layouts twice and compares the
       netlists byte for byte
   * - T3
     - Simulator settings were judged by identical bits against a tighter run,
       which a chaotic loop cannot give, and a DC run cannot fix a cubic in x.
     - high
     - A setting is judged by the steps, holds and gains that its runs
       identify, and by the counts, against a tight reference.
     - ``make tolerance``, design notes section 4.4; tests/test_tolerance.py.
       It fails xtrtol=7, xtrtol=2 and 100 ns steps, and also fails the
       committed setting at tt and 0 FS by 1.2e-4 FS, which is open
   * - T4
     - Every DC run characterised its corner in full for a model that needs
       only its own input.
     - medium
     - A DC run characterises its own input alone (steps for each bit, holds,
       gains, clamps, comparator). The sndr_peak runs keep the full
       characterisation.
     - modulator bench; characterisation_cpu_s printed by each run
   * - T5
     - The overload-recovery row asked for with Q1 was not built or listed.
     - high
     - Listed in signoff/pending, to be built with the device-stress work.
     - open (overload_recovery_cycles in signoff/pending)
   * - T6 to T9
     - The worst stress events are kicks onto select and RST nodes at reset
       and test-level edges, and the diode clamp costs ota2 gain at ff_hot.
     - high
     - Name each kick's path and size its drivers, retime only where a
       coincidence is shown, and clamp with a replica-biased reference.
     - open (gate_stress, gate_node_rails and opamp_gain_swing in
       signoff/pending)
   * - T10
     - y1 first jumps the wrong way when the integrating phase starts.
     - low
     - No fix required; a lever for settling margin.
     - settling bench
   * - T11
     - sndr_peak was the largest of 13 single records with one noise seed each,
       so the peak was biased upwards and moved by up to 0.8 dB between runs.
     - high
     - Each amplitude's SNDR comes from the signal and noise powers averaged
       over eight seeds, and the spread over seeds is printed at the peak.
     - modulator bench (row sndr_peak, with sndr_peak_seed_min_db,
       sndr_peak_seed_max_db and sndr_peak_seed_std_db);
       tests/test_spectrum.py
   * - T12, T13, T16, T17
     - opamp_offset and dc_mean_mismatch pass by the draw, since the first
       integrator's input-referred offset reaches 0.034 FS at 3 sigma.
     - high
     - Find the offset's contributors, then size for 3 sigma over 20 or more
       samples.
     - open (the offset work; no row yet)
   * - T14
     - The integrator bench ran open loop on a fixed schedule, so a mismatch
       sample's offsets ran y2 onto its clamp and two samples of the seed-11
       draw stopped.
     - high
     - Each group of steps starts from a clear, and the fit refuses a fitted
       state within 0.2 FS of a clamp.
     - modulator bench with ``--samples 5 --seed 11`` (design notes section
       7.4); tests/test_characterise.py
   * - T15
     - The CI budget did not close once the new benches were counted.
     - high
     - The budget counts every bench, the model runs of each full
       characterisation and the benches still to come.
     - design notes section 4.6 (ci_cpu_time in signoff/pending)
   * - T18, T19
     - A 25 mV budget per node leaves no margin on a device with two kicked
       terminals, and integrator2's select nodes carry no estimated wiring.
     - medium
     - A per-device target of 1.975 V at ff_hot, and estimated wiring on
       integrator2's select and RST nodes.
     - open (gate_stress and gate_node_rails in signoff/pending)
   * - T20
     - The settings that the budget counted on fail a criterion that resolves
       the steps, and the counts cannot tell a good setting from a broken one.
     - high
     - The CPU cut comes from the characterisation, the rejected time points
       and the other benches, never from the whole-circuit tolerance.
     - ``make tolerance``, design notes section 4.4
   * - T21
     - The characterisation read the input gain 1.2% below the reference gain,
       while the whole circuit's steps gave the reference gain.
     - medium
     - The integrator bench holds each input through a group of steps and
       moves it only during a clear.
     - ``make agreement``, design notes section 7.4
   * - T22
     - After y2 held at 0.3 V, the comparator's threshold moved 39 mV toward
       its previous decision at ss_cold, but the staircase bench read 2 mV.
     - high
     - Two-stage diode-loaded preamplifier, and a threshold bench after held
       swings.
     - comparator_memory, sndr_peak
