=====================================
Iwami-Sigma design review findings
=====================================

1. Scope
========

The architecture was reviewed before design work by readers who had only the
specification and the architecture. Each finding below was shown with a failing case
and led to a change of the architecture. A second review added case S1.
No limit was eased for any of them.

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
     - stress bench (FS steps against the opposite reference, 10 ps steps at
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
       Benches release RST_N at cycle 32 and count from cycle 48. The
       sequencer waits 16 cycles before each count.
     - modulator bench prints y1_first_fs and y2_first_fs; testmode bench runs
       with TEST high from power-up (row test_mode)
   * - R5
     - A comparator node precharged to VDD couples about 0.1 V above VDD onto
       the gate it drives, so that NMOS sees 2.05 V at 1.95 V.
     - medium
     - Every node that drives a gate in a fixed well stays within 30 mV of the
       rails.
     - stress bench prints gate_node_rail_excess_v (row gate_node_rails) from
       every MOSFET gate, with 10 ps steps at clock edges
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
     - not built: the model is listed in signoff/pending with this rule
