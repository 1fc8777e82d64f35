=============================
Iwami-Sigma design notes
=============================

1. Design
=========

The modulator is built as transistor subcircuits under design/, one block a
file. integrator1 and integrator2 hold the capacitor arrays, the sampling and
reference switches with their select logic, and the reset switches around
their op-amps. modulator wires them to the bias block, the clock generator,
the comparator and the test sequencer. The sequencer runs in Icarus through
ngspice's d_cosim, behind one-threshold input bridges and CMOS output buffers.

bootstrap_switch, ota1 and integrator1 (holding ota1 and two bootstrap_switch
instances) are drawn by Magic scripts under layout/ and signed off as cells of
kind analog in signoff/bootstrap_switch.toml, signoff/ota1.toml and
signoff/integrator1.toml.

Each figure in these notes names the bench and corner that made it, and
whether it comes from the schematic or from an extracted layout.

2. Design failures
==================

Each failure met during design is listed with its cause and fix.

2.1 Bootstrapped switch
-----------------------

- The transient stopped with a time step too small at the well diode. The
  kit diode carries a 1 nohm series resistance, so the instance sets
  ``rs_int=0`` as the kit's own ESD wrapper does.
- Discharging the gate onto the well node left it high with IN near VDD,
  because an NMOS with its gate at VDD can't pull down to a node near VDD. The
  gate now discharges to VSS through the cascode.
- The well node and the top-to-gate PMOS gate dipped to about -0.3 V at the
  clock edges by charge sharing while the well floated. A 0.5 ns hold of the
  well at VSS after CK rises, and turning the top-to-gate PMOS off before the
  discharge starts, fixed it.
- The recharge PMOS saw 2.04 V to 2.2 V gate-source at turn-off, because the
  top plate lagged the falling gate. A wider top-to-gate PMOS (W = 1) and a
  W = 4 recharge PMOS fixed it.
- The boost sagged to 1.36 V at ff_hot with IN at VDD through recharge PMOS
  leakage. That device is now L = 0.35.
- A long-channel inverter coupled the slow clock node 0.44 V above VDD. It was
  replaced by a short inverter loaded with a MOS capacitor.

2.2 Op-amps
-----------

- The first cut reached 59 dB of gain, limited by the input pair's output
  conductance and narrow load fingers. A longer pair (L = 1.5), split loads at
  L = 2 with 14:13 cross-coupling and wider output-stage fingers give 64 dB to
  66 dB.
- Current mirrors were 35% off where finger widths fell in different model
  bins. Every mirror now scales by nf on one unit width.
- ota2 had 51 degrees of phase margin at ff_hot while holding. The nulling
  resistor was raised to about 19 kohm.
- At ss_cold a high input common mode starved the pair at power-up, and the
  output stuck near VDD with the CMFB holding the output PMOS off. A bleed
  current into each first-stage node and a tail with a lower Vdsat fixed it.
- ota1 settled in 160 ns at ss_cold in a fixture, limited by output-stage
  slewing and a slow pole-zero doublet. The output stage went to 15 uA, the
  nulling resistor down to about 8 kohm and the CMFB sense caps up to 150 fF,
  which gave 113 ns to 127 ns in the same fixture.

2.3 Comparator, clock generator and bias
----------------------------------------

- pfet_01v8_lvt has no model below L = 0.35, so the comparator's lvt devices
  use L = 0.35.
- The StrongARM latch always picked one side, because the SR latch loaded its
  outputs unequally and the preamp gain was 1. Equal inverters on both latch
  outputs and cross-coupled preamp loads fixed it.
- At ff_hot, long-channel delay inverters drove their outputs to 2.27 V and
  -0.24 V with their channel charge, a NOR stack node reached 2.16 V, and latch
  kickback pulled the preamp outputs to -0.21 V. Minimum-length switching
  devices with rail-gated starving devices, 20 fF on the NOR inputs, a
  narrower input pair with 20 fF on its outputs and MIM caps on the latch
  nodes brought every node within 30 mV of the rails.
- MIM delay loads in the clock generator gave 19 ns of non-overlap at
  ss_cold and were removed.
- Read after y2 had been held at +/-0.3 V for two decisions and then moved
  in the integrating phase, the threshold moved toward the previous decision
  by 39.25 mV at ss_cold, 23.25 mV at ss_hot, 18 mV at tt and 8.25 mV at
  ff_hot, and the model with that hysteresis gave 65.18 dB at ss_cold and
  67.76 dB at ss_hot. The staircase bench of that time stepped its input
  2 mV a cycle, never overdrove the preamplifier, and read 2 mV. The
  cross-coupled loads pulled the starved preamplifier output to VSS on every
  large y2, and the 1.25 uA tail then recharged 100 fF through most of the
  phase. The preamplifier is now two stages with plain diode loads, whose
  starved outputs stay a few hundred millivolts above VSS and recover in
  tens of nanoseconds. A 70 nA bleed and 35 fF on each latch input hold it
  above 0.3 V under kickback at ff_hot, and 20 fF on CKB and 10 fF on RST
  keep those nodes within 30 mV of the rails. The larger input pairs bring
  the standard deviation of the offset of the comparator alone at tt from
  8.1 mV to 6.1 mV (20 mismatch samples, schematic). The comparator bench
  reads each threshold after held swings (section 7). Variants that failed
  on the way, each on the comparator alone: one diode-loaded stage without
  capacitors (kickback took DP and DN to -0.316 V at ff_hot), two stages
  with W = 2 tails (15.13 uA at ff_hot against 15 uA), the second tail at
  W = 1 with 4 um2 pairs (13.4 mV of offset spread), no bleeds (the starved
  DN at 0.14 V after two held cycles at ff_hot) and 10 fF on CKB (30.3 mV
  above VDD at ss_cold).

2.4 Top level and benches
-------------------------

- The sequencer counted twice per cycle in the test-mode bench. The input
  bridges had two thresholds, so every CLK edge passed through an unknown
  level, and Verilog takes 1-x-0 as two falling edges. The bridges now switch
  at one threshold (VDD/2).
- The first whole-circuit runs had VREFP and VREFN at 1.0 V and 0 V instead
  of VCM +/- 0.5 V. ngspice evaluates a B-source expression that starts with
  a braced term such as ``{0.5 + 0.5/vdd}*v(SUP)`` wrongly (here as
  (0.5 + 0.5)/vdd). The full scale stayed 1.0 V, so the bitstream was right,
  but the references' common mode sat 0.475 V below the input's, and every
  integrating phase pulled the summing nodes down until they sat near 0.13 V
  in the stress bench. Every bench source is now written as v(SUP) times its
  ratio to VDD.
- In ngspice's control language ``>`` and ``<`` redirect output, so the
  benches compare with ``gt`` and ``lt``.
- Saving every node of the stress bench wrote 3.6 GB, most of it the internal
  body nodes of the device models, over 783,000 time points. The bench now
  saves only device terminals, from a list that make builds from the
  netlist, and takes 20 ps steps only at power-up and from the release of
  RST_N onwards.
- The DC characterisation at ss_cold and -0.5 FS stopped with "only 2 steps
  of y2 gave a settling constant" in the two-core runs of 4cb175e and
  71005fa, so that DC run gave no figure. The constant is read from three
  points 30 ns, 45 ns and 60 ns into each large step of y2, and at ss_cold
  four of that schedule's six large steps still slewed there (ratios of
  1.02 to 1.12). A step that still slews is now read again 60 ns and then
  90 ns into its phase, with a test on a ramp that turns into an
  exponential. On the tables of the 71005fa run, every other run's constant
  but three stayed the same to 0.01 ns; tt at 0 FS read 16.97 ns against
  16.77 ns, sample 2 at tt 16.11 ns against 17.15 ns, and the full
  characterisation at ss_cold 33.5 ns against 63.0 ns. The constant still
  spreads from 14 ns to 76 ns between runs and corners, which was not
  looked into further.
- With the extraction sorted (section 2.6), the stress run on KLU took more
  than 95 minutes at ff_hot against 22.6 before, and with it the CI run
  passed its 120 minutes. Section 4.7 gives the runs; the stress bench now
  uses the default solver.
- With the two-stage comparator preamplifier, the threshold bench on KLU
  took 302,105 Newton iterations for its first 3.2 us at ff_hot (47 a time
  point, 59 s) against 3,631 (0.85 s) on the default solver, and the other
  corners stayed near 4,000 on KLU. With an ideal 70 nA source in place of
  each bleed device, or with the bleeds' gate driven by a buffered copy of
  IB, KLU took 3,652 and 3,630 (scratch copies of the bench's deck). The
  cause inside KLU was not traced. The threshold
  bench now uses the default solver. The integrator bench, with the
  comparator as its load, took 16,459 iterations on KLU at ff_hot, and the
  whole-circuit run at ff_hot and -0.5 FS 173,869, as the other corners do.

2.5 Overload, reset and mismatch
--------------------------------

- At +/-1 FS the loop overloaded and the op-amp outputs sat at the rails,
  where the phase edges kicked them 0.12 V past. Each integrator output now
  carries output_clamp, two diode-connected nfet_01v8 (W = 5, L = 1) in series
  each way. At ff_hot the pair conducts 1 uA at 1.2 V and 10 uA at 1.5 V of
  differential output, and 24 nA at the 0.9 V peak of normal operation. In
  the stress run at ff_hot the overloaded y2 rested at 1.3 V to 1.45 V, and
  every op-amp output stayed at least 0.13 V inside the rails.
- The reset switches of the summing nodes were regular-Vt NMOS of W = 1 with
  0.9 V of gate drive above VCMI at ss_cold, too weak to hold the nodes. The
  op-amp sat saturated in reset with 0.15 V between its inputs, and RST_N
  rising started the integrator from a 0.33 V differential kick. The devices
  are now nfet_01v8_lvt of W = 2 in both integrators, and the first steps
  after the release went from 193 ns to 142 ns at ss_cold in the old settling
  bench, with no other change. The output common mode also needs about seven
  cycles after the supply ramp to settle, so the settling bench now releases
  RST_N in cycle 12, as the whole-circuit benches now do in cycle 16.
- ota2's worst input offset over ten mismatch samples at tt was 5.2 mV
  (opamp_op bench), above the 5 mV of its own row. Doubling its load devices
  gave 5.05 mV, so the loads were not the cause. The start-up bleed of one
  2.5 uA unit (W = 4, L = 1) is an offset current against the small gm of
  ota2's pair. Two series units halved the current and the offset, but took
  ota2's phase margin at ff_hot to 60.2 deg. Two parallel stacks of two units
  keep 2.5 uA on four times the area, and the worst offset is now 3.36 mV
  (ota1), with 67.7 deg of margin at ff_hot.
- The opamp_op fixture found no operating point at ff, 1.95 V and -40 C, with
  a singular matrix at the refresh capacitors' switch nodes. 1 Tohm from
  every node to ground (rshunt) mends it.
- In the clean-clone CI run of the model's first commit, the characterisation
  of mismatch sample 3 at tt stopped with "no single clean switch on the
  rising staircase": BS stayed high on every level of the comparator bench's
  staircase, which then ran from -12 mV to +12 mV, so that sample's offset
  lay beyond 12 mV (sample 2 read -7 mV). The staircase then kept its 2 mV
  steps within +/-12 mV and added levels at 16, 24, 32, 48 and 64 mV of each
  sign, 23 levels each way in place of 13. The threshold bench that replaced
  it searches +/-128 mV.

2.6 Layout
----------

The three drawn cells are written by layout/bootstrap_switch.tcl,
layout/ota1.tcl and layout/integrator1.tcl, which place the PDK's Magic
device generators and wire them. integrator1 places ota1 and two
bootstrap_switch instances as subcells beside its capacitor array. The areas
reported by signoff are 351 um2 (bootstrap_switch), 7382 um2 (ota1) and
45580 um2 (integrator1).

- Each PMOS generator cell draws its own n-well, and neighbours in a row sat
  0.6 um apart against 1.27 um of n-well spacing. One n-well is painted over
  every PMOS row of ota1.
- Third metal touching a MIM bottom plate counts as plate and must keep
  1.2 um from other plates (1.34 um from the capacitor layer in Magic's
  rules). ota1's Miller units are now 1.3 um apart and their plates leave
  through fourth-metal tabs to via islands at least 1.2 um clear. Isolated
  fourth-to-third metal via pads of 0.44 um square fell under the third-metal
  minimum area and are now 0.5 um square.
- The generator's guard rings could not be shared between device cells in
  bootstrap_switch, whose contacts overlapped. Every device is drawn bare with
  its own tap strips and placed by its channel centre, and the script stops
  if a device lands off target.
- In bootstrap_switch, metal1 wires of 0.23 um against 0.26 um via pads left
  notches under 0.14 um (60 errors), and two stacked poly end caps sat 0.07 um
  apart. Wires are 0.26 um and the devices moved 0.15 um apart. XM8 and XM9
  are drawn mirrored, which first wired top to VDD and bot to VSS. Pins are
  now assigned by side.
- The PDK's well diode model carries a 1 nohm series resistance, on which
  ngspice stalls the transient (the ron sweep from IN = 1.1 V, and the
  settling bench on the first extraction of integrator1, which ran for over
  an hour without finishing). The schematic sets rs_int = 0, which Magic's
  extraction does not carry. Each layout script therefore writes its own flat
  extraction with rs_int = 0 on the well diodes, and the configurations
  simulate it through their extracted key. signoff checks that it matches
  the schematic.
- Magic writes a diode's area and perimeter in its own scaled units (area
  5e13 and perimeter 3e7 for the 50 um2, 30 um well diode), which signoff's
  own extraction converts. The first version of the scripts' extractions kept
  the raw figures, so the ron figures first reported for the drawn switch
  simulated a diode 1e12 times too large. The scripts now scale both back.
- A flattened subcell's nets come out of Magic as XOTA.stagep, which ngspice
  reads as a hierarchical name. The integrator1 script writes them as
  XOTA_stagep, as signoff names them in its own extraction.
- The stress bench saves every device terminal, from a list that make builds.
  The list now reads the drawn cells' extractions ahead of the schematics, so
  its names are those of the simulated netlist.
- Magic's ext2spice numbers and orders the elements of a flat extraction
  differently in every run, although the elements themselves are the same,
  so each clean clone simulated another netlist. The scripts now sort the
  devices and then the capacitors on their nodes and values, and number them
  in that order. tests/test_layout.py builds the layouts in two folders and
  compares the extractions byte for byte, and the bootstrap_switch, ota1 and
  integrator1 configurations were run again after the change and passed.

3. Rows not yet met
===================

Each attempt on a row that was missed is listed below with the run that
measured it. All figures come from the schematic.

3.1 gate_stress, well_forward and gate_node_rails (stress bench, ff_hot)
------------------------------------------------------------------------

1. First run: 2.43 V of gate voltage, 0.354 V of well forward bias and
   0.614 V of gate-node excursion. The bench references sat 0.475 V low
   (section 2.4), which dragged the summing nodes to about 0.13 V, so the
   phase-2 kick took them to -0.31 V. The excursion was the sequencer's
   bridge output, which stood at 1.95 V while VDD ramped. The bench sources
   and the bridge outputs were mended.
2. Second run: 2.104 V, 0.259 V and 0.614 V. The comparator's preamplifier
   output on the starved side fell to -0.154 V under latch kickback with the
   input at full scale, and the stack nodes of the test-level terms in
   integrator1 floated to -0.088 V. The preamplifier outputs were given 100 fF,
   the test-level terms are made by static gates, and the bench's own pins
   (IBIAS at power-up) are reported apart as pin_rail_excess_v.
3. Third run: 2.095 V, 0.311 V and 0.120 V. At +/-1 FS the loop overloads,
   both op-amps saturate, and the switching edges push their outputs about
   0.12 V past the rails, which gives 2.09 V across the comparator input pair,
   the reset switches and the CMFB switches. The well forward bias of 0.311 V
   is the n-well of the recharge PMOS in the second integrator's bootstrapped
   switch, whose top plate falls 0.31 V below VDD. An output clamp or an
   overload detector that resets the integrators is the next step.
4. Fourth run, with output_clamp on both integrators, the stronger summing
   node reset switches and the RST_N pulses in cycles 44 and 67: 2.022 V,
   0.259 V and 0.073 V. The overload mechanism is gone and well_forward is
   met. Two mechanisms remain. At test entry a TH or TL edge of about 0.3 ns
   couples through the gate overlap of the select devices and lifts S4B and
   S2B 73 mV and 69 mV above VDD, which gives 2.022 V gate-source on XMS49.
   At the start of each sampling phase with the input at full scale, the
   fast fall of ckb in the first integrator's bootstrapped switches dips the
   boosted gate 37 mV below VSS while the top plate rises 27 mV above VDD,
   which gives 2.012 V gate-source on the recharge PMOS XM8.
5. Fifth run, with 20 fF on each select output S1B to S4B and, in a scratch
   copy, XM2 of bootstrap_switch lengthened to L = 0.35 to slow the fall of
   ckb: 2.010 V, 0.259 V and 0.054 V. The select outputs now reach 54 mV and
   52 mV above VDD, less than the capacitive division alone predicts, so the
   coupling is not through the output node alone. XM8 moved only from
   2.0117 V to 2.0102 V, so the longer XM2 was not kept. The capacitors are
   kept, drawn as NMOS capacitors (W = 2, L = 1.2, about 20 fF with the
   output high) in the first integrator's device rows. The largest
   drain-source voltage is 2.207 V (XMTL1 in the first
   integrator's test-level logic) and the largest junction reverse voltage
   3.144 V (the bootstrap cascode XM17), both recorded for the absolute
   maximum ratings. The rows stay in signoff/pending with these figures.
6. First run on the extracted first integrator, in the clean-clone CI run of
   the drawn cells: 2.386 V and 0.436 V of rail excess. The RST line from
   the reset inverter (W = 0.42 and 0.84) to the summing-node switches ran
   beside the CKIN bus over the whole height of the cell, with 65 fF between
   them, and each CKIN edge kicked RST 0.44 V past a rail. RST now runs
   between the VSS and VDD buses and 3.2 um from the CKIN line above the
   array (7 fF left), and its inverter is W = 1 and 2.
7. Second run on the extraction, in the clean-clone CI run before the model: 2.057 V,
   0.291 V and 0.097 V. The worst devices are now the first integrator's
   select gates at 26.27 us, when RST rises at the second reset pulse, with
   S4B 0.097 V above VDD, and xint2.qb in the second integrator's select
   logic reaches 0.090 V past a rail before the release of RST_N. well_forward
   is met at 0.291 V.

The clean-clone CI run with RST_N released in cycle 16 and the merged
extraction of section 4.1 but no change to these mechanisms gave 2.0555 V,
0.289 V and 0.0906 V, and the clean-clone run of section 4.3, with KLU and
20 ps steps in the stress bench, 2.0556 V, 0.2887 V and 0.0906 V. The worst device is again
a select gate of the first integrator at the second reset pulse (20.02 us,
cycle 51). The clean-clone run of 6411abd (section 4.8), with the
two-stage comparator preamplifier, gave 2.0564 V, 0.2887 V and 0.0978 V,
with the same worst device and the same worst node (S4B) at the same
instant.

3.2 settling on the schematic (settling bench, ss_cold), met there
-----------------------------------------------------------------

1. First run: 193 ns, with the largest steps in the first cycles after RST_N
   rose. The summing nodes sat at 0.83 V, 0.15 V above VCMI, and the op-amp
   tail ran out of headroom. The reset now holds the summing nodes at VCMI.
2. Second run: 193 ns (ss_hot 130 ns, ff_hot 109 ns). The summing nodes still
   rise to about 0.83 V within the first cycle after RST_N rises, and then
   converge on VCMI by about a tenth of the gap a cycle, so the first
   op-amp slews through most of each integrating phase at first. The cause of
   the rise at release is not found yet.
3. Third run, in a scratch copy of the bench with eight cycles of x = 0 after
   the reset: 134 ns to 137 ns on the same steps in cycles 16 to 18, with the
   summing nodes at 0.73 V. The modulator counts 16 cycles after RST_N rises,
   so the settling row is now judged on the largest steps in cycles 16 to 19.
   The same bench still takes them in cycles 8 to 11 and prints that figure
   as settle_after_reset_ns, which no row judges. The bench itself then gave
   settle_ns = 137.4 ns and settle_after_reset_ns = 193.3 ns at ss_cold, and
   103.7 ns and 105.4 ns at tt.
4. Each step is now timed against its settled value, the same step with its
   integrating phase held longer in a second run of the bench (three times in
   the run below, twice in the bench as committed, which saves CPU time),
   and settle_ns is the worst over every timed step, those right after the
   reset included. With the reset mended (section 2.5) the bench gave 136.8 ns
   right after the reset and 135.2 ns in operation at ss_cold, on the
   schematic. settle_after_reset_ns is now a row of its own.

3.3 settling on the extracted first integrator (settling bench)
---------------------------------------------------------------

1. First run on the extraction: 179.5 ns at ss_cold and 185.9 ns at ss_hot
   (signoff/integrator1.toml), against 136.8 ns on the schematic with its
   estimated wire loads. Every step is slower by about the same 40 ns, right
   after the reset and in operation alike, so the cause is the drawn wiring
   on the op-amp and the summing and output nodes rather than the reset. The
   extraction holds 2.2 pF of wiring capacitance in all.
2. Second run. The extracted wiring capacitance on each net was summed:
   OUTP 600 fF, OUTN 582 fF, SUMP 308 fF and SUMN 296 fF. Removing every
   wiring capacitor on those four nets from the extraction gave 136.6 ns at
   ss_cold, so they explain the whole gap. Extractions of windows of the
   cell traced them to the checkerboard of Cint1 (every plate faced four
   plates of the other side), to the bottom-plate m2 lines, which ran each
   output under every plate of the other side beside a full-width VSS line,
   and to 107 um of OUTP in the channel beside the select and test lines.
   The Cint1 bottom plates were made to drop to an m2 line under their own
   side's track, the dummies to the nearer VSS trunk, lone channel tracks
   were narrowed from 1.3 um to 0.5 um, and the op-amp's m4 lines were put
   in the order OUTN, SUMN, SUMP, OUTP. That gave 484, 460, 277 and 270 fF
   and 165.5 ns at ss_cold and 172.7 ns at ss_hot (signoff run of
   signoff/integrator1.toml on a copy, DRC and LVS clean).
3. Third run, now committed. Cint1 takes whole rows of one side, mostly in
   pairs, with rows 2 and -2 split in halves so that every group stays
   exactly common-centroid. Plates of one side in a row are joined on m3 and
   leave through one short m2 line, and OUTP leaves the output reset and
   clamps on an m4 line of its own under the top block. That gave 386, 376,
   241 and 242 fF, and 132.3 ns at ss_cold and 149.3 ns at ss_hot (the same
   run on the copy, DRC and LVS clean, area 45699 um2). The row is met. The
   Cint1 plates of the two sides are no longer interdigitated one by one,
   and the plate fringe across Cint1 grew from 143 fF to 153 fF, which
   lowered the largest step 0.9%. The ss_cold steps overshoot about 16%, so
   that figure is sensitive to where the tail enters the 0.1% band.

3.4 opamp_gain_swing (opamp_op bench, ss_cold and ff_hot)
---------------------------------------------------------

The op-amp fixture now carries the integrator's output clamp, and a second
pair of fixtures holds the outputs at the peak swing of a 0.8 FS tone in the
ideal loop (0.84 FS on y1, 0.9 FS on y2). The row asks for the same 60 dB of
open-loop gain there as at the operating point.

1. First run (``signoff sim signoff/iwami_sigma.toml opamp_op --corner
   ss_cold,ff_hot --samples 0``, schematics): at ss_cold 64.16 dB for ota1
   and 62.75 dB for ota2, at ff_hot 63.50 dB for ota1 and 58.17 dB for ota2.
   With the clamp removed from the fixture, ota2 gave 63.98 dB at ff_hot, so
   the clamp's conductance at 0.9 V, 0.45 V across each diode-connected
   device at the fast hot corner, costs ota2 about 6 dB.

Three clamps for y2 alone were then tried in scratch copies of the ff_hot
deck of that run (ota2 fixture at 0.9 V), and each clamp alone was swept in
DC at ff_hot and ss_cold. None is committed.

2. Longer devices: L = 2 gave 59.02 dB and L = 3 59.99 dB at ff_hot.
3. Three diode-connected nfet_01v8 in series each way, in place of two:
   63.81 dB. With three devices in place of two, the voltage at any clamp
   current is half as high again (not swept), which puts the knee at
   ss_cold near 2.1 V, above the differential swing that ota2's outputs can
   reach at 1.6 V, so y2 would again rest on the rails in overload, which
   is what the clamp is for (section 2.5).
4. Two thick-oxide nfet_g5v0d10v5 (W = 5, L = 1) each way: 63.54 dB at
   ff_hot, but at ss_cold the clamp reaches 1 uA only at 2.14 V (the present
   clamp at 1.41 V), so it would not clamp in the supply range there.

A diode clamp's knee moves with the threshold voltage from ss_cold to ff_hot
by more than the gap between the 0.9 V peak and the 1.4 V to 1.5 V where
y2 is held now, and at ff_hot the present clamp's conductance at 0.9 V sets a ceiling
of gm/gc = 64.4 dB on ota2's gain whatever its output resistance. Meeting
60 dB with the present clamp needs about 68 dB of gain from ota2 alone (64.0
dB now), or more transconductance. The row stays in signoff/pending.

4. Simulation speed
===================

The clean-clone CI run of the model's first commit ran on a machine with
eight threads on which each whole-modulator run of 304 cycles took 2,070 to
2,430 s of analysis time with eight runs at once, against 563 to 726 s in the
run described in section 4.2. Alone on that machine, 48 cycles of the same
run at tt and +0.5 FS took 177.7 CPU s, so sharing the machine doubled the
time of each run. The characterisation took 234 to 347 s of each modulator
run there. That run did not finish within 120 minutes, and mismatch sample 3
stopped in its characterisation (section 2.5). Section 4.1 gives the cuts
made since.

The clean-clone .ci/run of the present design, with those cuts, ran on four
of the machine's eight threads (another clean-clone run shared the other
four for its first 35 minutes, and the last 50 minutes could use all
eight). /usr/bin/time -v gave 21,675 s of user time and 140 s of system
time, 364 CPU minutes, and 2 h 02 min of wall time. signoff ran four
simulations at once. The sums of the wall times of the runs of each bench
were 186 minutes for the 17 modulator runs, 44.5 for test mode, 37.7 for
the four settling runs, 9.3 for start-up and 2.5 for power, and the stress
run took 49.9 minutes. The stress run started last, about 50 minutes into
the modulator configuration, so it set the end of the run. Both the cap of
200 CPU minutes and the 120 minutes of wall time are missed, and ci_cpu_time
stays open. The levers left are the stress bench, the integrator bench of
every characterisation, and the order of the runs.

After that run, the stress bench was run alone at ff_hot in a scratch copy
(``signoff sim signoff/iwami_sigma.toml stress --corner ff_hot``) with KLU
and with the marker's dense steps at 20 ps in place of 10 ps. It took 22.5
minutes of wall time against 49.9 in the CI run, with other runs on the
machine, and gave 2.0556 V, 0.2887 V and 0.0906 V against 2.0555 V,
0.2887 V and 0.0906 V. KLU no longer stopped at test entry. The same run
with KLU and 10 ps steps was still running after 28 CPU minutes. The bench
now takes KLU and 20 ps steps, and the settling bench the tolerances of
section 4.1. Section 4.3 gives the clean-clone run with both.

4.1 Cuts in the simulation time
-------------------------------

Each setting was run over the first 48 cycles of the whole modulator at tt
and +0.5 FS (RST_N released in cycle 32, so 15 cycles after it), several at
once, and judged by the Newton iterations, which the sharing does not
change, and against a run at reltol 5e-4 with the other tolerances at their
defaults: the bits of cycles 33 to 47, and y1 and y2 late in each sampling
phase.

.. list-table::
   :header-rows: 1

   * - Setting (reltol 2e-3, KLU and 10 ns steps unless given)
     - Newton iterations
     - Against reltol 5e-4
   * - As committed before
     - 62,585
     - same bits; 0.03 mV in y1, 0.17 mV in y2
   * - trtol 14 or 20; bypass 1
     - 62,585; 62,636
     - not compared
   * - Gear integration
     - 90,118
     - not compared
   * - chgtol 1e-13 (default 1e-14)
     - 39,306
     - same bits; 0.36 mV
   * - chgtol 1e-12
     - 22,620
     - 7 of 14 bits differ
   * - chgtol 1e-13, steps of at most 40 ns
     - 36,728
     - same bits; 0.76 mV
   * - chgtol 1e-13, reltol 5e-3
     - 27,652
     - same bits; 1.1 mV
   * - Merged, 40 ns: reltol 5e-3 with chgtol 1e-13, 2e-3 with 3e-13, 3e-3
       with 2e-13
     - 25,175; 24,684; 24,301
     - same bits; 4.1, 3.9 and 4.3 mV in y1
   * - Merged first-integrator extraction, chgtol 1e-13
     - 39,362
     - same bits; 0.33 mV
   * - Merged, reltol 3e-3, chgtol 1e-13, abstol 1e-10, vntol 1e-5, 40 ns
       (committed)
     - 29,934
     - same bits; 0.55 mV in y1, 0.69 mV in y2

The truncation-error tolerance trtol and device bypass changed nothing: the
steps are set by the charge tolerance at the phase edges: of the 260 time
points of cycle 40, most fall within 20 ns after the two clock edges, and
the rest are 10 ns steps. Magic's extraction of
the first integrator wrote every finger as its own device, 256 in all; with
``ext2spice merge conservative`` the parallel fingers of equal size are one
device with M, 158 in all, and the matrix load took 12% less time for each
iteration in the same batch. The merged extraction settled in 132.26 ns at
ss_cold and 149.23 ns at ss_hot (``signoff sim signoff/integrator1.toml
settling``), against 132.3 ns and 149.3 ns before.

RST_N is now released in cycle 16, not 32, in every whole-circuit bench,
and counting starts in cycle 32, so a DC run is 288 cycles, a test-mode run
304, the stress run 56 and the power run 72. The supply ramp ends in cycle 5,
and the start-up bench has read at most 5 cycles from there to settled
output common modes at every corner, so the release comes about 5 cycles after
the latest start-up seen. The start-up row allows 32 cycles: a design whose
start-up grew past 11 cycles would meet that row and still be released
before it settled, so the modulator bench's y1_first_fs and y2_first_fs and
the start-up figure are the ones to watch.

The committed tolerances are used by the modulator, test-mode, start-up and
power benches. The stress bench keeps the default tolerances, with 20 ps
steps at the edges, since it reads fast peaks.

The settling bench times each step to 0.1%, a band of 0.47 mV. Its decks of
the integrator1 configuration at ss_hot and ss_cold, from the clean-clone
CI run above, were run in scratch copies with other runs on the machine.
The first transient had taken 0.5 ns steps and the held run 5 ns steps,
both at reltol 1e-4. The table gives the CPU time of both transients and
the eight step times at ss_hot against a run at reltol 3e-5 with 0.5 ns
steps (148.95, 126.72, 149.25, 126.55, 149.03, 126.45, 149.05 and 126.42
ns, 636 CPU s). abstol 1e-10 and vntol 1e-5 are written "loose" below.

.. list-table::
   :header-rows: 1

   * - Setting of the first transient, and reltol
     - CPU s at ss_hot
     - Largest gap to the reltol 3e-5 run
   * - 0.5 ns, 1e-4 (as committed before)
     - 470
     - 0.04 ns
   * - 1 ns, 1e-4; 2 ns, 1e-4
     - 420; 415
     - 0.08 ns; 0.42 ns
   * - 1 ns, 1e-4, held run at 10 ns steps
     - 483
     - 0.44 ns
   * - 1 ns, 1e-4 loose
     - 339
     - 0.05 ns
   * - 1 ns, 3e-4; 5e-4
     - 313; 278
     - 0.14 ns; 0.17 ns
   * - 1 ns, 2e-4 loose (committed)
     - 263
     - 0.08 ns
   * - 1 ns, 3e-4 loose
     - 215
     - 0.07 ns
   * - 1 ns, 5e-4 loose
     - 189
     - 16.8 ns: the last step left the band again late in its phase

At ss_cold the committed setting timed the steps within 0.11 ns of a run
at reltol 3e-5 with 0.5 ns steps (132.21 ns against 132.24 ns at most; the
setting before was within 0.02 ns), and vsum_min_v moved by at most 0.6 mV
at either corner. reltol 3e-4 loose was
not taken, because reltol 5e-4 loose was the first setting that misread a
step, and the bench needs its margin from the band more than the time.

The characterisation's integrator bench does not take them. With the same
tolerances, its 28 steps took half the Newton iterations (31,905 against
63,230), but the fitted x^2 term of each bit moved by about 1e-3, and the
model's peak SNDR at tt fell from 69.69 dB with the fits of a reltol 5e-4 run
to 68.69 dB. At reltol 2e-3 with the other tolerances at their defaults, the
merged extraction's fits lay within 5e-5 of that run's, and the peak was
69.70 dB. A schedule of 14 steps, each condition once, was also tried: the
whole characterisation took 95 CPU s with other runs on the machine, but the
second step of each pair then starts from a state set by its own condition,
so the hold term and the linear terms of each bit could not be told apart.
hold1 read 0.9992 (0.99979 on 28 steps, both at reltol 5e-4), the linear
terms of the two bits differed by 4.6e-4, and the peak SNDR at tt fell to
67.05 dB. The bench keeps its 28 steps. Of the tolerances, the current
tolerance alone made most of the difference: abstol 1e-10 and vntol 1e-5,
with reltol 2e-3 and the default charge tolerance, took 34,239 Newton
iterations, the fits lay within 5e-5 of the reltol 5e-4 run's, and the peak
was 69.70 dB. The bench now uses those, and characterisation_time stays
open (section 7.2).

4.2 Run before the model
------------------------

The run described below is the one before the model was added.

The whole .ci/run on a clean clone, with the drawn cells extracted into every
whole-circuit run, took 49.7 minutes of wall time and 237 CPU minutes (user
14123 s and system 95 s from /usr/bin/time -v) on eight hardware threads,
with nothing else on the machine. That is above the cap of 200 CPU minutes,
and the item stands in signoff/pending. The run before it, with another
worker's simulations on the machine, took 58.7 minutes and 235 CPU minutes.

The CPU time of each whole-modulator run of 304 cycles was read from its
ngspice log in that run, in which up to eight runs shared the machine's
eight hardware threads. The table below gives the rate per cycle.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU seconds per run
     - CPU seconds per cycle
   * - tt (six runs, mismatch samples included)
     - 563 to 685
     - 1.85 to 2.25
   * - ss_cold
     - 725 to 726
     - 2.38 to 2.39
   * - ss_hot
     - 643 to 658
     - 2.12 to 2.16
   * - ff_hot
     - 645 to 663
     - 2.12 to 2.18

The same run at ff_hot and +0.8 FS, alone on the machine with the first
integrator still a schematic and KLU on, took 481 s (1.58 s a cycle). The
gap to the loaded figures is the sharing of hardware threads, so a machine
with two cores, running two simulations at once, should spend fewer CPU
minutes on the same work. That was not measured.

The CPU time of the other benches, taken from each run's wall time since
every run is one thread, was 37.7 minutes for the four test-mode runs,
24.6 minutes for the stress run, 13.8 minutes for the four settling runs and
10.0 minutes for the four start-up runs. The whole-modulator runs took 138
minutes.

Three changes were made for speed and kept. KLU solves every whole-circuit
transient but the stress bench, where it stopped on a time step too small
at test entry. The settling bench's second run holds the integrating phase
twice as long, not three times. The bench rows, corners and counted cycles
are unchanged. RST_N was still released in cycle 32 in that run (section
4.1 gives the earlier release).

4.3 Whole-circuit runs and the CPU cap
--------------------------------------

The whole-circuit runs are most of the CI time. Each holds about 400
MOSFETs (200 nfet_01v8, 145 pfet_01v8 and 53 low-Vt devices), whose kit
model has body resistances (rbodymod = 1), so the 288-cycle run at tt and
0 FS of the clean-clone run of section 4 solved 2,297 equations; its log
gives 75% of the time to the matrix load, 12% to factoring and 3% to
solving. Over cycles 30 to 47 of a run at tt and +0.5 FS, 80 of the about
110 accepted time points of a cycle lay within 10 ns after the two clock
edges, at steps of 0.25 ns to 0.4 ns.

The trials below ran the first 48 cycles of that run (``tran`` stopped at
18.75 us, RST_N released in cycle 16) in scratch copies, up to four at
once, and compared y1 and y2 late in each phase against a run at reltol
5e-4 with the other tolerances at their defaults (102,836 Newton
iterations). The committed setting took 30,419 iterations and stayed
within 1.35 mV in y1 and 1.03 mV in y2 over cycles 17 to 47, with the same
bits. None of the trials is committed.

1. ngspice sets the truncation tolerance trtol to 1 whenever an XSPICE
   device is in the circuit (its log: "Reducing trtol to 1 for xspice 'A'
   devices"); the sequencer's input bridge is one. With ``set xtrtol=7``,
   the kit default, the run took 17,177 iterations, but the first bit after
   the release of RST_N already differed, and between later differing bits
   y1 lay up to 28 mV off. The same run with the sequencer and its bridges removed,
   which also runs at trtol 7, did the same. ``set xtrtol=3`` took 22,512
   iterations, with the same bits and y2 up to 10 mV off.
2. Device bypass (``bypass=1``) took 23% less CPU time with the same
   iterations, but y2 drifted to 13.6 mV off. At reltol 1e-3 with bypass,
   y2 stayed within 3.4 mV, but the run took more CPU time than the
   committed setting.
3. reltol 4e-3 and 5e-3 took 11% and 17% fewer iterations, with y within
   3.0 mV and 7.1 mV.
4. Steps of at most 100 ns in place of 40 ns took the same iterations, and
   y2 drifted by about 0.5 mV a cycle, and two bits differed.
5. The first 48 cycles took 77 CPU s alone on the machine, against 90 to
   96 s with three other runs beside them: the sharing of the machine, not
   the work, made about a sixth of the CPU time of the clean-clone run.

The locked rows ask for thirteen transistor runs of 288 cycles (dc_mean,
dc_mean_typical, dc_mean_mismatch and model_agreement), four test-mode
runs of 304 cycles, four start-up runs of 64, the power run of 72 and the
stress run of 56: about 5,300 whole-circuit cycles. At 1.6 CPU s a cycle,
the rate of a run alone, they take about 142 CPU minutes, and the 21
characterisations (17 modulator runs and 4 in the sndr_peak fault) about
35 more at 100 s each, before the settling, stress, layout, flow and
logic runs. The cap of 200 CPU minutes is therefore out of reach with the
tolerances of section 4.1 and the rows as locked; it would take
tolerances that the trials above show move the integrator states by
several millivolts. ci_cpu_time stays in signoff/pending.

The clean-clone .ci/run of the present design, with the stress bench on KLU
with 20 ps steps and the settling tolerances of section 4.1, ran with an
empty HOME on four of the machine's eight threads, with scratch runs beside
it for its first ten minutes. It exited 0, with the same verdicts as
before: iwami_sigma SIGNOFF OPEN with only the rows of signoff/pending
open, the three other configurations SIGNOFF PASS, and the three faults
caught. /usr/bin/time -v gave 16,856 s of user time and 108 s of system
time, 283 CPU minutes, and 1 h 23 min 41 s of wall time. The sums of the
wall times of the runs of each bench were 168.9 minutes for the 17
modulator runs, 43.1 for test mode, 22.7 for stress, 17.1 for the four
settling runs and 8.1 for the two of the integrator1 configuration, 8.2 for
start-up, 3.6 for the flow and 2.0 for power. The stress run started last
and ran alone at the end. A machine with two cores would take at least 141
minutes of wall time at this CPU time, or about 118 minutes if every run
took the time that it takes alone (trial 5 above), so the 120-minute limit
is not assured there either.

A second clean-clone run, of the commit that derives the test-mode windows
and the model's default run length from the release and counting constants
(no change to any deck), ran alone on four threads: exit 0, the same
verdicts, 15,130 s of user time and 104 s of system time, 254 CPU minutes,
and 1 h 19 min 30 s of wall time. Its peak SNDR lay from 69.23 dB (ff_hot)
to 70.00 dB, and its settling figure was 150.66 ns at ss_hot. The figures
of the README, the datasheet and these notes come from the first of the two
runs.

4.4 Simulator settings judged by the identified loop
----------------------------------------------------

The loop is chaotic, so two settings of a whole-circuit deck part after the
first marginal decision, and identical bits are the wrong test. The first
decision after the release of RST_N is such a case: both integrators leave
the reset with y2 at zero, so the comparator decides on a few microvolts,
which any change of setting can flip. ``make tolerance`` judges a setting
instead by what its runs identify. At tt and ss_cold it runs the DC decks
at -0.5, 0 and +0.5 FS and the test-mode deck with the candidate setting
and with a tight reference (reltol 1e-4, chgtol 1e-14, abstol 1e-12,
vntol 1e-6, trtol 1), on the header and netlist of a modulator sign-off
run folder of each corner. Each DC run is fitted from its own states and
bits over the 256 counted cycles, the states read late in each sampling
phase: the first integrator's step for each bit and its hold, and the
second integrator's gains on y1 and on the bit, its hold and a constant.
A DC run holds x still, so no term in x is fitted. A setting passes when
each first-integrator step lies within 2.5e-4 FS of the reference's, each
second-integrator gain within 0.5%, each fit residual is at most 1 mV rms,
and each count (the ones at each input and the two test-mode counts) lies
within 2 of the reference's. The script refuses a reference whose fit
leaves more than 0.25 mV, since the bits and states would then be misread.
tests/test_tolerance.py fits a synthetic loop with known steps and gains.

Each setting was run with ``make tolerance`` on the tt and ss_cold folders
of a modulator sign-off run of commit c74d075 (the decks and netlists of the present design), eight to sixteen runs at
once on the machine's eight cores, so the CPU times are shared-machine
figures and the counts of the table in section 4.5 are the fairer
comparison. The reference runs took about 1.07 to 1.20 million Newton
iterations each (3,600 to 4,100 a cycle, with about 300 rejected points a
cycle) and 2 h 7 min to 2 h 18 min of wall time with the machine full. Each
reference fitted with residuals of 1 uV to 10 uV (0.10 mV in y2 at ss_cold
and -0.5 FS). The table gives the largest differences from the reference
over the three inputs of each corner, and the verdict.

.. list-table::
   :header-rows: 1

   * - Setting
     - Iterations a cycle, tt and ss_cold
     - Largest step difference, FS
     - Largest gain difference
     - Largest residual, FS
     - Counts
     - Verdict
   * - Committed
     - 661 to 670, 758 to 810
     - 3.7e-4 (tt, 0 FS)
     - 0.21%
     - 5.4e-4
     - within 2
     - fail
   * - ``set xtrtol=2``
     - 515 to 524, 621 to 708
     - 1.28e-3 (tt, 0 FS)
     - 0.58%
     - 9.4e-4
     - within 1
     - fail
   * - ``set xtrtol=7``
     - 358 to 369, 400 to 422
     - 6.9e-3 (tt, -0.5 FS)
     - 2.3%
     - 3.3e-2
     - 3 off (ss_cold, +0.5 FS)
     - fail
   * - Steps of at most 100 ns
     - 656 to 670, 759 to 809
     - 5.2e-4 (tt, 0 FS)
     - 0.25%
     - 3.9e-4
     - within 1
     - fail at tt, pass at ss_cold

``make tolerance`` thus fails xtrtol=7 on every figure but the counts
(which stayed within 2 in seven of its eight runs, so the counts alone
would have passed it), and fails xtrtol=2 and the 100 ns steps on the
steps. Three of the 100 ns runs at tt stopped at first, because the xtrtol=7
comparison running at the same time emptied the staging folders of the
same names, and were run again. Each process now stages in a folder of
its own.

The committed setting passes at +/-0.5 FS at tt, where the steps of the
model matter most, and every count and gain, but at 0 FS at tt both steps
lie 3.2e-4 FS and 3.7e-4 FS inside the reference's (their magnitudes
0.13% and 0.15% smaller), with the hold of y1 fitted at 1.00017 against
0.99985, and at ss_cold and -0.5 FS the high step lies 2.6e-4 FS outside.
Every looser setting moved the steps the same way and further, so the
committed tolerance loses a little of each step's charge, most where the
loop alternates fastest. This disagrees with the review's trial, which
found the committed setting within 1.3e-4 FS, and the cause of the
difference (the reference's settings, the cycles fitted or the fit) has
not been found. A run of the committed setting with the default charge tolerance
(chgtol 1e-14 in place of 1e-13) was started and stopped unfinished after
about 16 CPU minutes a run, so no tighter whole-circuit setting has been
judged yet, none is committed, and the whole-circuit tolerance stays as
it was. A tighter setting would add to the CPU time of section
4.6.

4.5 Where the time of a run goes
--------------------------------

ngspice accepts a time point only when the step that its truncation error
allows next is above 0.9 of the step just taken, and otherwise retries the
point with the shorter step. So an accepted step shorter than 0.9 of the
one before it, where no source corner shortened it, follows at least one
rejected point. ``python3 -m iwami_sigma.steps`` counts these cuts by
phase in the clock cycle from a run's table and deck, beside the rusage
figures of its log. It was run at tt on the committed whole-circuit run at
+0.5 FS of the ``make tolerance`` folder, on the DC integrator bench of
the same folder, and on the test-mode and settling benches (``signoff sim
... --corner tt``, rerun from copies with ``rusage all``), all with other
runs on the machine. The table gives the figures per clock cycle (cuts
from cycle 32 in the modulator and test-mode runs).

.. list-table::
   :header-rows: 1

   * - Run
     - Cycles
     - Accepted
     - Rejected
     - Newton iterations
     - Cuts
   * - Whole modulator, +0.5 FS
     - 288
     - 110.3
     - 30.4
     - 667
     - 13.8
   * - Integrator bench, DC schedule
     - 27
     - 115.4
     - 17.2
     - 766
     - 7.7
   * - Test mode
     - 304
     - 109.6
     - 33.0
     - 661
     - 13.3
   * - Settling, first transient (steps of at most 1 ns)
     - 22
     - 604.7
     - 97.5
     - 2,359
     - 53.3

Nearly every cut lies 1 ns to 7 ns after a CLK edge, and each group
follows the clock generator's chain. The node edges were timed in a
48-cycle copy of the modulator deck with the generator's nodes saved.
After CLK rises, P2E falls at 1.4 ns, P2 at 3.4 ns, P1E rises at 5.0 ns,
the comparator latches near 5.5 ns and P1 rises at 7.1 ns. After CLK
falls, P1 falls at 3.0 ns, the first integrator's bootstrapped gates at
3.2 ns, the second integrator's at 4.1 ns, P2E rises at 4.6 ns and P2 at
6.9 ns. The largest bin (2.7 cuts a cycle) is 4 ns to 5 ns after CLK
falls. A few cuts in test mode fall on the integrators' settling tails
40 ns to 90 ns after the fall. The cuts are therefore the edges of the
non-overlapping clocks and of the switches that they drive, each of which
the step control first overshoots with a step grown since the CLK corner.

Three cuts at these edges were tried on the first 48 cycles of the
whole-circuit run, four runs at once beside other runs, and compared by
their counts with the committed deck (30,304 Newton iterations, 6,459
time points, 1,374 rejected):

1. A PULSE source with corners 3.5 ns, 5.5 ns, 197 ns and 200 ns into each
   cycle, so that the step control restarts at the internal edges: 1,222
   rejected, but 6,866 points and 30,957 iterations.
2. Gear integration: 42,120 iterations and 2,525 rejected.
3. ``set xtrtol=2`` (trtol 2 beside the sequencer's bridge in place of 1):
   23,616 iterations, 4,744 points and 763 rejected. ``make tolerance``
   fails it (section 4.4): its steps lie up to 1.3e-3 FS off the
   reference's.

The settling bench keeps its steps of at most 1 ns, because it times each
step to the nanosecond, and the stress bench its steps and tolerances,
because it reads peaks.

4.6 CPU budget
--------------

The budget below is in CPU minutes of the machine of this section, whose
eight cores ran each whole-circuit run about 2.2 times slower than the
machine of section 4.2 (599 s against 271 s for the same 192,165 Newton
iterations of the run at tt and +0.5 FS). Its rates come from the first
25 minutes of a clean-clone ``taskset -c 0,1 /usr/bin/time -v bash
.ci/run`` of commit 558b150 (the present benches and settings), with an empty HOME and nothing
else running: the drawn cells' three configurations (SIGNOFF PASS, 5.5
minutes of wall time), the full characterisations of the four corners and
the first DC runs at tt and ss_cold. That run was stopped there, so the
full run of section 4.2's kind has not been made on this commit, and the
lines marked "review" carry the figures of the review's clean-clone run on
a faster machine.

.. list-table::
   :header-rows: 1

   * - Line
     - Count
     - Rate
     - CPU minutes
   * - Whole-circuit DC runs (dc_mean, dc_mean_typical, dc_mean_mismatch, model_agreement)
     - 13 runs of 288 cycles
     - 599 s to 627 s a run
     - 133
   * - Test-mode runs
     - 4 runs of 304 cycles
     - 2.1 s a cycle
     - 43
   * - Start-up and power runs
     - 4 runs of 64 cycles, 1 of 72
     - 2.1 s a cycle
     - 12
   * - Characterisations of the DC runs
     - 13
     - 72 s (integrator bench 56 s to 72 s)
     - 16
   * - Full characterisations with their model runs (sndr_peak, and its fault)
     - 8
     - 114 s to 166 s
     - 19
   * - Stress run
     - 1 run of 56 cycles
     - review
     - 23
   * - Settling runs
     - 4
     - review
     - 25
   * - Drawn cells' configurations
     - 3
     - measured
     - 6
   * - Flow, logic, build and tests
     -
     - review and estimate
     - 8
   * - Now
     -
     -
     - 283
   * - Overload-recovery runs, to come
     - 2 runs of about 100 cycles
     - 2.1 s a cycle
     - 7
   * - input_offset_fs and opamp_offset, to come
     - 20 samples each
     - estimate
     - 12
   * - With the benches to come
     -
     -
     - 302

The comparator bench, added after this budget with its planted fault,
runs 8 times for 116 comparator cycles, about 15 s a run on the machine of
section 4.8, so about 4 CPU minutes at this section's rate (an estimate).

On two cores the present total needs at least 142 minutes of wall time,
against the 100 that a run may take, so the budget does not close on this
machine by about 90 CPU minutes (about 110 with the benches to come). The
whole-circuit cycles hold it: 187 of the 283 minutes. ``set xtrtol=2``,
which took 22% of their Newton iterations (section 4.5), fails ``make
tolerance``, and the committed whole-circuit setting itself misses that
comparison by up to 1.2e-4 FS (section 4.4), so the whole-circuit
tolerance can only tighten. Commit 01718a7 was not run on this machine,
so two thirds of its CPU time here, the goal of ci_cpu_time, is not known,
and the whole clean-clone run on two cores has still to be made. The run of
558b150 was stopped after 25 minutes, because the reference runs of
section 4.4 had been held while it ran, and the two together would have
slowed each other.

The first two DC runs of that partial run took the same Newton iterations
as the runs of the same decks built in another clone (192,165 at tt and
+0.5 FS, with 8,761 rejected points in both), as the sorted extractions of
section 2.6 lead one to expect.

4.7 The stress run on KLU, and the two-core run
-----------------------------------------------

The clean-clone CI run of 4cb175e stopped at its 120-minute limit inside the
modulator configuration. Each bench was then timed on this machine, one run
to a core with up to five other runs on the machine. The settling run at
ss_cold took 265 CPU s, the DC runs 427 s (ff_hot) to 554 s (ss_cold) in the
partial two-core run of 4cb175e, and the stress run at ff_hot was stopped
unfinished after 95 minutes. The same stress deck built from commit 01718a7,
run beside it, took 22.6 minutes (1,340 CPU s) and gave the same figures
(2.0556 V, 0.2887 V, 0.0906 V). The two decks differ only in the order of
the extracted elements, which the layout scripts now sort (section 2.6).

The first microseconds of the ramp, each run to its own stop time with
``rusage all``:

.. list-table::
   :header-rows: 1

   * - Deck
     - Span
     - Newton iterations
     - Accepted points
     - CPU s
   * - 01718a7 order, KLU
     - 1 us
     - 22,028
     - 9,456
     - 71.5
   * - Sorted order, KLU
     - 1 us
     - 102,634
     - 10,499
     - 313.1
   * - Sorted order, KLU
     - 2 us
     - 456,681
     - 24,367
     - 1,093.2
   * - Sorted order, KLU, abstol 1e-10 and vntol 1e-5
     - 1 us
     - 35,395
     - 9,603
     - 96.4
   * - Sorted order, default solver
     - 1 us
     - 21,921
     - 9,457
     - 81.4
   * - 01718a7 order, KLU
     - 16 cycles
     - 96,306
     - 25,105
     - 295.4

With the sorted netlist, KLU left Newton taking about ten iterations a
point through the supply ramp, where the default solver took about two. Why the
element order does this was not traced. The whole-circuit benches, at
abstol 1e-10 and vntol 1e-5, were barely touched: the DC run at tt and
+0.5 FS took 192,165 Newton iterations in the sorted order and 192,158 in
that of 01718a7. The stress row stands after every DC and test-mode run in
the locked rows, so on two workers its run starts about three quarters of
the way through and ends alone; at more than 95 minutes it explains the
time-out by itself.

The stress bench now runs on the default solver. Its whole run at ff_hot
on the sorted netlist took 1,438 CPU s (443,036 Newton iterations,
160,885 accepted and 2,789 rejected points, against 161,153 points on KLU in
01718a7's order), and the stress script read the same twelve figures to the
fourth decimal as the run of 01718a7: 2.0556 V of gate voltage, 0.2887 V of
well forward bias, 0.0906 V beyond a rail, and the others.

Two more cuts went into the same commit (71005fa):

- A DC run counts its 256 cycles from cycle 18 in place of 32. RST_N rises
  a quarter period into cycle 16 and leaves both integrators cleared, and
  the mean error over the counted cycles is four times the change of y1
  across them divided by 256 wherever the count starts, so the 14 cycles
  before it bought nothing. That is 182 whole-circuit cycles, about 5 CPU
  minutes. The DC run at tt and -0.5 FS gave a mean error of 0 and a
  density difference of 0 (``signoff sim ... modulator --corner tt --at
  vin_fs=-0.5``).
- ``make test`` ran the drawn cells' three configurations beside the
  modulator's, at nice 10, so that they would take the core that the
  modulator's runs leave free. In the two-core run of 811e527 the DC runs
  took 2.7 ms to 3.4 ms a Newton iteration at tt (491.9 s for 182,822
  iterations in one, 629.0 s for 185,250 in another), against 2.34 ms in
  the serial two-core run of 4cb175e (448.9 s for 192,165). The slowest
  of them ran after the drawn cells' runs had ended, so the machine itself
  ran slower that hour, and how much of the rise the four processes on two
  cores made could not be told apart. The configurations run one after
  another again, as in 4cb175e, from commit 8ee1d65; that order was not
  rerun on two cores.

The clean-clone ``taskset -c 0,1 /usr/bin/time -v bash .ci/run`` of
811e527, with an empty HOME, started at 09:18 with nothing else running on
the machine but a short script at times. The drawn cells' three
configurations reached SIGNOFF PASS beside it. The 17 modulator runs ended
at 10:34 (76 minutes), the four test-mode runs took 581 s to 686 s of
wall time each, and the stress run started at 10:56, 98 minutes in. When
this record was written at 11:15 the stress run had not ended, so
no verdict, wall time or CPU time of the whole run is recorded. From the
stress run's start the run needs at least its 24 minutes and the faults'
four characterisations, and the other core still had the settling,
start-up, power, flow and smaller runs, about 35 minutes at the earlier
rates, so it would take at least 125 minutes on two cores of this machine
in that hour, and likely nearer 140. The machine ran 15% to 45% slower a
Newton iteration that hour than in the partial run of 4cb175e (2.69 ms to
3.40 ms against 2.34 ms at tt), so the same run at the earlier rate would
take about 115 minutes (an estimate, not a run). The 100 minutes of ci_cpu_time are not met. With
the stress run mended, the DC and test-mode runs hold the time: they stand
before the stress row in the locked rows, and on two cores, with the
build and the full characterisations, they took the first 76 and the next
22 minutes.

One cut was tried and not committed. The settling bench's second
transient, which only gives the settled value of each step, took 58,024
Newton iterations at reltol 2e-4. At reltol 1e-3 it took 26,874 and moved
the held steps by up to 49 uV, and the settling time of one step at ss_hot
from 126.4 ns to 143.9 ns; at 5e-4 it took 39,037 with the times at ss_cold
within 0.05 ns, but saves only 23 s a run, and the settling runs come
after the stress run in the run order, so neither shortens the run. PWL
markers every 1 ns in the timed phases, with 10 ns and 40 ns steps
elsewhere, took 64,949 and 71,586 iterations in the first transient
against 53,154.

4.8 Two-core clean-clone run of 6411abd
---------------------------------------

The clean-clone ``taskset -c 0,1 /usr/bin/time -v bash .ci/run`` of commit
6411abd (the two-stage comparator preamplifier and the comparator bench),
with an empty HOME and no other simulation on the machine, ended with exit
status 0 after 51 min 39 s of wall time. It took 5,941 s of user and 70 s of
system CPU time, 100.2 CPU minutes, with at most 1.14 GB resident. The
drawn cells' three configurations reached SIGNOFF PASS, and the modulator's
configuration SIGNOFF OPEN with only the rows of signoff/pending open. Its
specification rows took 2,754 s and its four planted faults 196 s.
A second two-core clean-clone run, of commit b843eb8, which differs only in
documents, took 57 min 44 s and 111.8 CPU minutes (6,634 s user, 77 s
system) and gave the same specification table to the last digit.

This machine runs a Newton iteration about 2.3 times as fast as the machine
of section 4.7: the whole-circuit run at tt and +0.5 FS took 180,746
iterations in 184.4 s (1.02 ms each, with the other core busy), against
2.34 ms to 3.40 ms there. The run therefore meets the 100 minutes of a CI
run on this machine, and says nothing of the machine of section 4.7, on
which the same work would take about two hours (an estimate from the rate
per iteration, not a run). Full characterisations took
51.6 s to 54.4 s and the DC ones 24.9 s to 31.8 s of CPU time, against
79 s to 98 s and 58 s to 87 s there.

5. Corner crossings
===================

Each block's shortest bench was run once at the crossings below with
``make crossings`` (configuration signoff/crossings/crossings.toml), on the
schematic with the output clamps and the mended reset, outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
   * - ff_cold_high
     - ff, 1.95 V, -40 C, low
   * - ff_hot_low
     - ff, 1.6 V, 125 C, low
   * - ss_cold_passive_low
     - ss, 1.6 V, -40 C, low
   * - ff_hot_passive_high
     - ff, 1.95 V, 125 C, high
   * - sf_cold
     - sf, 1.6 V, -40 C, typical
   * - fs_hot
     - fs, 1.6 V, 125 C, typical

The worst figure of each bench over the six crossings is given below, with
the crossing that gave it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Crossing
   * - ron_max_ohm
     - 177.3 ohm
     - fs_hot
   * - boost_min_v
     - 1.323 V
     - ff_hot_low
   * - a0_db
     - 63.4 dB
     - fs_hot
   * - vds_margin_min_v
     - 0.056 V
     - sf_cold
   * - pm_deg
     - 67.4 deg
     - ff_hot_low
   * - cm_pm_deg
     - 107.9 deg
     - ff_hot_low
   * - bs_delay_ns
     - 18.1 ns
     - ss_cold_passive_low
   * - comparator_ua (bs_delay)
     - 14.8 uA
     - ff_hot_passive_high
   * - pull_max_mv (comparator)
     - 0.5 mV
     - ff_hot_low
   * - nonoverlap_min_ns
     - 2.44 ns
     - ff_cold_high
   * - settle_ns
     - 132.8 ns
     - ff_hot_passive_high
   * - vsum_min_v
     - 0.061 V
     - ff_hot_passive_high
   * - settle_cycles (start-up)
     - 5
     - ss_cold_passive_low, sf_cold

The bs_delay and comparator benches were run at every crossing again with
the two-stage preamplifier of section 2.3, and their rows above come from
that run. The other rows are from the earlier run. Every block worked at
every crossing. The one failure was the opamp_op
fixture at ff_cold_high, which found no operating point (section 2.5), and
after the mend it gave 65.4 dB and 0.525 V of margin there. No crossing
became a row.

6. Recorded runs
================

The runs of this section and of sections 4.4, 7.3 and 7.4 were made with
the single-stage comparator preamplifier that section 2.3 replaced, and
have not been repeated since.

The modulator bench at +0.8 FS, ff_hot, on the schematic with the output
clamps (``signoff sim signoff/iwami_sigma.toml modulator --corner ff_hot --at
vin_fs=0.8``), gave the figures below against the ideal loop started from the
cleared states at the release of RST_N.

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors
     - Ideal loop
   * - Mean error
     - 0.0031 FS
     - 0.0031 FS
   * - Mean of y1
     - 0.395 FS
     - 0.397 FS
   * - Peak of y1
     - 0.852 FS
     - 0.700 FS
   * - Peak of y2
     - 1.138 FS
     - 0.750 FS

The states are read late in each sampling phase. The transistor loop started
the count from other states than the ideal one (y2 was 0.749 FS at the first
counted cycle), so the peaks differ in trajectory as well as in circuit
error. At 1.14 V of differential output the y2 clamp carries about 0.3 uA at
ff_hot, and the mean error equals the ideal loop's, so no clipping was seen
in this run. A tone at 0.8 FS has not been run on transistors.

6.1 Reference source impedance
------------------------------

The reference charge drawn in each cycle depends on the bit and on the input,
so the impedance of the reference sources turns into a signal-dependent gain
error. The whole-modulator deck of the modulator bench was run with the source
resistors RREFP and RREFN at the benches' 10 ohm without decoupling, and at
100 ohm with 100 pF from each of VREFP and VREFN to ground, at -0.5 FS and
+0.5 FS. The runs were made with ``python3 -m iwami_sigma.reference --run RUN
--out OUT`` (the command that ``make reference`` runs, two cases at a time),
where RUN was the tt_vin_fs_0.5 folder of a modulator sign-off run at tt,
1.8 V and 27 C. The netlist was that folder's cells.spice, which is the
schematic with the extracted layouts of integrator1 and bootstrap_switch in
place of their schematics. Supplies, clock and reset come from
benches/whole_circuit.inc, so each run covers 288 cycles with RST_N released
in cycle 16, and every figure is taken over the 256 counted cycles from
cycle 32.

The four runs gave the figures below. The ripple is the largest deviation of
VREFP - VREFN from its time mean over the counted cycles, and the CPU time is
the ngspice analysis time on one thread.

.. list-table::
   :header-rows: 1

   * - Source
     - Decoupling
     - Input
     - Mean error
     - Ones density
     - Mean VREFP - VREFN
     - Ripple
     - CPU time
   * - 10 ohm
     - none
     - +0.5 FS
     - 0
     - 0.7500
     - 0.99997 V
     - 12.7 mV
     - 631 s
   * - 10 ohm
     - none
     - -0.5 FS
     - 0
     - 0.2500
     - 0.99997 V
     - 15.3 mV
     - 622 s
   * - 100 ohm
     - 100 pF
     - +0.5 FS
     - 0.0078 FS
     - 0.7461
     - 0.99974 V
     - 8.9 mV
     - 720 s
   * - 100 ohm
     - 100 pF
     - -0.5 FS
     - 0
     - 0.2500
     - 0.99974 V
     - 9.2 mV
     - 693 s

At 100 ohm and +0.5 FS the count was 191 ones instead of 192, which is one
counting step of 0.0078 FS. In the same tables, the largest deviation is in
every run a droop about 8 ns after CLK falls. Read at 0.45 and 0.95 of each
period, VREFP - VREFN was within 0.21 mV of 1.0 V with the 10 ohm sources and
within 5 uV with 100 ohm and 100 pF.

7. Real-number model and its characterisation
=============================================

model/modulator_model.sv is the loop of the architecture's difference
equations with the errors of the circuit added. The first integrator takes a
cubic charge in x for each bit and keeps hold1 of y1 a cycle. The second
integrator takes gain2_y1 of y1 and gain2_ref of the bit, keeps hold2 of y2,
and settles with a slew limit and a time constant over the integrating
phase. Both outputs are limited at their clamp levels. The input carries a
seeded Gaussian sample noise, and the comparator has an offset and a
hysteresis. The comparator's clear holds BS low while RST_N is low, so the
model's first integration after the release uses v = -1, as the transistors
do. model/model_bench.sv runs it with the clock, reset and input of the
transistor benches, and with the sequencer in test mode. Icarus and
Verilator give the same bits, noise included, and ``make model`` builds the
Verilator binary that the runs use (0.28 s for 2^17 cycles).

The modulator command bench characterises the corner before it runs the
model, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so every figure comes
from the netlist that signoff simulates at that corner and mismatch sample.
Three short benches serve.

.. list-table::
   :header-rows: 1

   * - Bench
     - Content
     - Model settings
   * - benches/integrators.sp
     - Both integrators (the first as its extraction) with the comparator as
       load, stepped in seven groups of four cycles at held inputs, each
       group after a clear, then driven onto their clamps, 51 cycles (26 for
       a DC run)
     - first-integrator charge and hold, second-integrator gains and hold,
       slew, time constant, clamp levels
   * - benches/comparator_threshold.sp
     - Comparator with its clock and loads. y2 is held at -0.3 V or +0.3 V
       for two decisions, then moves over 60 ns in the integrating phase to
       the level under test, and the run bisects each threshold to 0.25 mV
       from +/-128 mV in nine trials (62 cycles)
     - offset and hysteresis
   * - benches/opamp_noise.sp
     - ota1 in its integrating network (.noise and .ac), and one Cs1 unit
     - sample noise (estimate)

Each of the seven inputs from -0.9 FS to +0.9 FS is held through a group of
four cycles, as the loop sees an in-band input. A single clear cycle comes
before each group: RST_N falls just after that cycle's state is read and
rises a quarter period into the group's first cycle, and the input moves to
the group's level during the clear. The first step of a group is not fitted,
because the op-amps are still recovering from the reset when its starting
state is read. The bits of each group are the pattern with both bits among
the fitted steps that keeps both states smallest from any start within
0.3 FS of zero, which is what a clear leaves at the slow cold corner. The
fit refuses a record in which a fitted state comes within 0.2 FS of its
clamp. A DC run of the modulator bench characterises one group of eight
fitted steps at its own input, fits one step for each bit with the hold in
place of the cubics, and takes the input gain that carries the sample noise
equal to the reference gain, since Cs1 samples both.

The states are read late in each sampling phase. A read at the end of the
integrating phase gave ten times the residual in the first runs, because the
first op-amp is still settling from the second integrator's sampling load
there. The fit keeps one cubic for each bit and a linear term in y1, because
the settling error of a step depends on x and v together. Section 7.2 gives
the schedules that were tried.

The sample noise is 4kT/Cs1 (Cs1 read from the netlist's MIM units on the
bottom-plate nodes, its value from the kit at the corner) and the white
input noise of ota1 from .noise, taken over pi/2 times the loop's
unity-gain frequency. Both are estimates, and the bench prints them as
such. ota2's noise is left out, because the first integrator's gain
suppresses it in band.

7.1 Figures of the characterisation
-----------------------------------

The table gives the figures that the modulator bench printed at each corner
in the two-core clean-clone CI run of commit 6411abd (section 4.8), with the
first integrator extracted and the other blocks schematics. The peak SNDR
is read from the powers averaged over eight noise seeds.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - First-integrator gain c1
     - 0.2471
     - 0.2474
     - 0.2475
     - 0.2466
   * - Cubic term c3 (mean of both bits)
     - 0.00003
     - 0.00004
     - -0.00003
     - -0.00003
   * - Fit residual, FS rms
     - 0.00002
     - 0.00008
     - 0.00002
     - 0.00009
   * - y1 and y2 clamp levels, FS
     - 1.61, 1.51
     - 1.55, 1.51
     - 1.47, 1.39
     - 1.58, 1.44
   * - y2 settling time constant, ns
     - 16.4
     - 42.7
     - 31.1
     - 18.2
   * - Comparator offset and hysteresis, mV
     - 0, 0.5
     - 0.25, 0
     - 0, 0.5
     - 0, 0.5
   * - Sample noise, kT/C and ota1, uV rms
     - 182, 179
     - 149, 158
     - 194, 188
     - 228, 208
   * - Peak SNDR of the model, dB (at dBFS)
     - 69.89 (-5)
     - 69.35 (-6)
     - 70.20 (-5)
     - 70.02 (-4)
   * - Single seeds at the peak, standard deviation, dB
     - 0.53
     - 0.37
     - 0.31
     - 0.30
   * - Worst third harmonic, dBc (at dBFS)
     - -60.5 (-1)
     - -60.3 (-1)
     - -60.7 (-1)
     - -60.6 (-1)
   * - Model test-mode counts
     - 88, 41
     - 88, 39
     - 88, 41
     - 88, 41

The comparator figures come from a bisection in 0.25 mV steps, so 0.25 mV
and 0.5 mV are one and two steps of the search. With the single-stage
preamplifier of that time, the same characterisation read 78 mV of
hysteresis at ss_cold and 46.5 mV at ss_hot, and the model gave 65.18 dB and
67.76 dB there (section 2.3).

Before the extractions were sorted (section 2.6), the model's peak SNDR
moved by about half a decibel between runs of the same design. Magic wrote
the extraction's elements in another order in each clean clone, with the
same devices and the same capacitance on every net, and the fitted charges
at tt then differed by up to 2e-5, which moved the single-record peak at tt
from 70.06 dB in one run to 69.55 dB in a run made an hour later; the
clean-clone run of that time gave 70.08 dB there, and the lowest corner
moved from ff_hot (69.02 dB) to ss_hot (69.16 dB).

With the earlier layout of the first integrator (section 3.3, first run), a
sign-off run made before the CI run gave a peak SNDR of 68.37 dB to 69.79 dB
and a cubic term of up to 0.00056, with a fit residual of 0.27 to 0.36 mV.
That run was stopped after its first modulator runs, because the machine ran
each whole-modulator run about twice as slowly as in the previous CI run.

The residual, 0.3 mV rms with the earlier layout, is left by the second step
of each pair, whose error followed the order of the pairs rather than x, v
or y1 in the analysis of that layout's run. Terms in the
previous bit, the previous step and powers of y1 were tried in the analysis
and did not remove it. It is not in the model.

The ideal loop with the same tone and sample noise peaks at 70.56 dB, so the
circuit errors cost 0.4 dB to 1.2 dB at the peak in the run of the table. No breakdown of that loss by
error was run for the final layout. The worst third harmonic of every corner, about -60 dBc, lies at
-1 dBFS, where the ideal loop gives the same. The ideal loop's SNDR at
-3 dBFS moves by up to 3 dB when the tone is moved between 4.8 kHz and
5.0 kHz, so the peak is read over 13 amplitudes from -20 dBFS to -1 dBFS,
and ``make linearity`` records five tones.

7.2 Characterisation time
-------------------------

The integrator bench is most of the characterisation. Alone on the machine
of section 4 it took 196 CPU s at tt (63,230 Newton iterations, 44 cycles),
and the whole characterisation with its thirteen model runs about 230 s.
That is above the 60 s that a corner may take. Five attempts were recorded
on the earlier schedule of 28 steps in cancelling pairs:

1. Coarser time steps (tran 100n, with and without Gear integration) were
   slower.
2. The whole-circuit tolerances of section 4.1 halved the bench's Newton
   iterations, but moved the fitted x^2 terms of each bit by about 1e-3 and
   the model's peak SNDR at tt by 1.0 dB against a run at reltol 5e-4.
3. A schedule of each condition once, 14 steps in place of 28, took the
   whole characterisation to 95 CPU s with other runs on the machine, but
   could not tell the hold term from each bit's linear terms, and the peak
   SNDR at tt fell to 67.05 dB (section 4.1).
4. abstol 1e-10 and vntol 1e-5 alone, with reltol 2e-3 and the default
   charge tolerance, took 54% of the Newton iterations (34,239), with fits
   within 5e-5 of the reltol 5e-4 run and the same peak SNDR. This is
   committed. The whole characterisation of tt with its model runs then
   took 108.7 CPU s on one core that a CI run shared.
5. Steps of at most 20 ns and 40 ns in place of 10 ns saved no time, and
   moved the hold term, the second integrator's time constant and the x^2
   terms.

That schedule also had two faults. Its input alternated from cycle to
cycle, and an input step in an integrating phase couples into that cycle's
charge: with the input moved during the integrating phase of only the last
step of each group, that step alone read 0.2 mV to 0.3 mV high for each
0.3 FS of input change, and with the alternating input every step read low
in proportion to x, so the fitted input gain was 1.2% below the reference
gain (0.2441 against 0.2470 at tt). A held input with the same bits as the
loop (24 steps at +0.5 FS) gave steps within 1.5e-4 FS of a whole-circuit
run's and a residual of 21 uV. The pairs also cancelled only the ideal
steps, so a mismatch sample's offsets integrated open loop over the 28
steps, and two samples of the seed-11 draw ran y2 onto its clamp.

The schedule of section 7 mends both, and its clears cost cycles. Each
clear takes one cycle and the first step after it is not fitted. A reset
pulse of one cycle leaves up to 0.3 FS on both outputs at ss_cold. The
likely cause, not simulated apart, is the output short of each integrator:
at 1.6 V its NMOS has about 0.8 V of gate drive and its PMOS, with about
0.8 V against a threshold near 1.1 V, is off. With the input held through
the reset, the first step after it read up to 1.6 mV off in sample 110003
of the seed-11 draw. Starting each group's bits so that states from any such start
stay inside the linear range, and fitting no step right after a clear, gave
residuals of 14 uV to 90 uV at tt, ss_cold and in samples 110003 and
110005. A run of the same schedule with four steps a group at reltol 1e-4,
abstol 1e-12, vntol 1e-6, chgtol 1e-14, trtol 1 and 0.5 ns steps fitted
with a residual of 20 uV, and the committed tolerance kept each fitted step
within 1.1e-4 FS of it.

The cost of a cycle lies at the clock edges. In the committed bench, 28 of
the about 125 accepted time points of a cycle lie within 8 ns after CLK
rises and 31 within 8 ns after it falls, where the default charge tolerance
limits the steps, and about 40 are 10 ns steps between the edges. The
earlier sources also placed four breakpoints in every cycle, two for the
input and two for the bit, and now place them only where a level changes.
Four more attempts were made on the new schedule, each run on the tt
netlist of a sign-off run folder with other runs on the machine, and
compared with the tight run above:

6. chgtol 1e-13 took 18% fewer Newton iterations, but moved the second
   integrator's gain on y1 by 0.24% and its hold from 0.99949 to 0.99772.
7. trtol 1 (the bench holds no XSPICE device, so it runs at ngspice's
   default of 7) took 82 s against 47 s on the earlier schedule, and steps
   of at most 20 ns took 870 Newton iterations a cycle against 820.
8. Starting from an operating point at full supply with RST_N released in
   cycle 3, in place of the 2 us supply ramp and the release in cycle 10,
   took 12% fewer iterations with fits within 2e-4 FS at tt and in sample
   110003, but at ss_cold moved a fitted step by 1.4e-3 FS, so the op-amps
   had not settled. A 1 us ramp with the release in cycle 6 moved a step
   at tt by 4.7e-4 FS.
9. Three fitted steps a group in place of four took 10% fewer iterations
   with the steps at +/-0.5 FS within 1e-4 FS of the four-step fits. This
   is committed. The comparator bench (54 cycles, about 10 s) gave the same
   decisions with abstol 1e-10 and vntol 1e-5 and saved no time, and with
   chgtol 1e-13 its latch no longer switched cleanly on the staircase.

The bench now takes 51 cycles and about 41,500 Newton iterations at tt, and
a DC run's takes 26 cycles and about 21,000. The modulator bench prints
the CPU time of its characterisation with its model runs as
characterisation_cpu_s. On two cores of the machine of section 4.6, with
one other run beside it, a full characterisation took 114 s (ff_hot) to
166 s (tt, 41,577 iterations in its integrator bench), and a DC one 72 s
to 74 s. The integrator bench costs about 3.2 ms a Newton iteration there,
the same as the whole-circuit run, so the bench's iterations, most of them
at the clock edges (section 4.5), hold the time. characterisation_time
stays in signoff/pending while a full characterisation takes more than
60 s.

7.3 Linearity record
--------------------

``make linearity`` ran the model with the tt settings of the partial
clean-clone run of section 4.6 (commit 558b150) at 32 amplitudes from
-40 dBFS to 0 dBFS and five tones, each amplitude over eight noise seeds
with the powers averaged. It took 126 CPU s with other runs on the
machine. The peak SNDR, the range of single seeds at the peak and the
worst third harmonic of each tone are given below. The worst harmonic
lies at 0 dBFS, where the loop overloads.

.. list-table::
   :header-rows: 1

   * - Tone
     - Peak SNDR
     - At
     - Single seeds
     - Worst HD3
   * - 1.1 kHz
     - 70.93 dB
     - -1.3 dBFS
     - 70.25 dB to 71.57 dB
     - -58.3 dBc
   * - 2.3 kHz
     - 70.60 dB
     - -2.6 dBFS
     - 70.27 dB to 70.95 dB
     - -50.9 dBc
   * - 3.9 kHz
     - 70.35 dB
     - -3.9 dBFS
     - 69.71 dB to 70.95 dB
     - -45.3 dBc
   * - 4.9 kHz
     - 70.08 dB
     - -5.2 dBFS
     - 69.64 dB to 70.64 dB
     - -42.7 dBc
   * - 6.1 kHz
     - 69.67 dB
     - -5.2 dBFS
     - 69.13 dB to 70.47 dB
     - -40.3 dBc

The 32-point grid and the 13-point sweep of the sign-off bench sample
different amplitudes, so their peaks at 4.9 kHz differ (70.08 dB here at
-5.2 dBFS, 70.22 dB in the bench at -5 dBFS).

7.4 Characterised steps against the whole circuit
-------------------------------------------------

``make agreement`` characterises the tt netlist of a sign-off run folder
(the one of ``make tolerance``, first integrator extracted, no mismatch)
in full and with the DC schedule at each input, runs the whole modulator
at -0.5 FS and +0.5 FS with the committed setting, and fits each run's
steps as section 4.4 does. Every characterised step lay within 2.5e-4 FS
of the whole circuit's, with the other runs of sections 4.4 and 4.5 on the
machine. The table gives the differences.

.. list-table::
   :header-rows: 1

   * - Input
     - Bit
     - Whole circuit
     - Full, difference
     - DC, difference
   * - -0.5 FS
     - high
     - -0.370244
     - -5.9e-5
     - -9.5e-5
   * - -0.5 FS
     - low
     - 0.123660
     - +1.31e-4
     - +2.37e-4
   * - +0.5 FS
     - high
     - -0.123198
     - +2.2e-5
     - -4.8e-5
   * - +0.5 FS
     - low
     - 0.370758
     - +1.37e-4
     - +1.53e-4

The DC characterisation's low step at -0.5 FS is the closest to the limit,
at 95% of it.

The schedule of section 7 was run on the mismatch draw that stopped the
earlier one (``signoff sim signoff/iwami_sigma.toml modulator --corner tt
--at vin_fs=-0.5 --samples 5 --seed 11 -j 2``). All five samples and the
nominal run were characterised and ran their transistor and model runs.
The fitted states peaked at 0.55 FS to 0.66 FS in y1 and 0.55 FS to
0.70 FS in y2, against clamps near 1.6 FS and 1.5 FS, and the fit
residuals were 2e-5 FS to 9e-5 FS. The comparator offsets of the draw lay
from -17 mV to +24 mV. The mean errors were 0 FS to 0.0156 FS and
density_diff 0 to 0.0039. characterisation_cpu_s read 113 s to 118 s with
two runs of this draw and ten other runs on the machine, so it does not
give the time of a characterisation alone.

The full characterisations of the partial clean-clone run of section 4.6
(commit 558b150, schematic blocks with the extracted first integrator)
gave the figures below, in place of those of section 7.1 for the rows
that they cover. The input gain now lies within 0.03% of the reference
gain at every corner, against 1.2% below it before. Each peak SNDR is
read from the powers averaged over eight noise seeds, with the spread of
single seeds at the same amplitude beside it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Input gain against reference gain
     - 0.24711, 0.24704
     - 0.24746, 0.24750
     - 0.24743, 0.24740
     - 0.24654, 0.24661
   * - Fit residual, FS rms
     - 0.00004
     - 0.00005
     - 0.00002
     - 0.00009
   * - y2 settling time constant, ns
     - 15.5
     - 63.0
     - 30.1
     - 16.8
   * - Peak SNDR, dB (at dBFS)
     - 70.22 (-5)
     - 69.97 (-5)
     - 69.85 (-5)
     - 70.04 (-4)
   * - Single seeds at the peak, dB (standard deviation)
     - 70.00 to 70.47 (0.17)
     - 69.28 to 70.57 (0.49)
     - 69.40 to 70.39 (0.31)
     - 69.73 to 70.23 (0.16)
   * - Worst third harmonic, dBc
     - -60.5
     - -60.1
     - -60.6
     - -60.6

8. Sequencer bench, reset test and flow
=======================================

benches/test_sequencer_tb.sv drives rtl/test_sequencer.sv with the model's
bitstream at the internal test levels, and with made-up bitstreams of 83, 84,
92 and 93 ones in the high window and 35, 36, 44 and 45 in the low window. It
checks TLVL, DONE and FAIL in every cycle against a reference computed from
its own inputs, and also covers TEST low, TEST falling during a test and a
reset during each counted window (26,964 checks). benches/test_sequencer_reset_tb.sv
checks every output for x and z three times a cycle after RST_N falls and
rises, with TEST tied low and tied high (4,488 checks). The logic command
bench prints the sum of both failure counts. Icarus 13 returns 1 from
$isunknown of a concatenation of bit-selects even when every bit is known, so
the reset test reduces the outputs with ^ and compares against x.

flow/run_flow.sh runs the stock OpenROAD flow scripts on the sequencer for
sky130hd to the final report, with the slow and fast Liberty corners and a
hold margin of 0.2 ns, and flow/figures.tcl times the routed design at both
corners with a 5% derate and counts the router's DRC markers, antenna nets
and electrical violations. The kit's slow Liberty is at 100 C, not 125 C. In
``signoff sim signoff/iwami_sigma.toml flow``, run twice with the same
result, the worst slack was the fast corner's hold, 0.2126 ns, the slow
corner's setup slack was 114.7 ns, and no violation was found. The
design has 151 cells. The flow took about 179 s of wall time and 228 s of CPU
time on two threads. OpenSTA's fanout count crashed with signal 11 unless
report_check_types ran first, so figures.tcl runs it first.

9. Planted faults
=================

Each fault below is a patch under tests/faults/ that signoff applies to a
copy of the project, and must turn its row from met to missed.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row that catches it
   * - cs2b_missing_unit
     - one unit of the VREFP half of Cs2b left out on each side, so b2 falls
       to 3/16
     - sndr_peak, through the second integrator's fitted reference gain
   * - ota2_cross_pair
     - ota2's cross-coupled load pair wired as two more diodes
     - opamp_gain (39.7 dB at ss_cold in a trial on a copy)
   * - switch_open_jumper
     - one metal1 jumper of the sampling switch's phase buffers left out
     - lvs of signoff/bootstrap_switch.toml (17 nets in the layout against 16)
   * - sequencer_tolerance
     - the upper tolerance compare of the sequencer includes its own limit
     - logic_bench (334 failures in a trial on a copy)
