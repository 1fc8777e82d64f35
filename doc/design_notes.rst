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

Each figure in these notes names the bench and corner that made it. Every
figure comes from the schematic, with estimated wire loads. No block is drawn
yet, so no figure comes from an extracted layout.

2. Design failures
==================

Each failure met during design is listed with its cause and fix.

@FAILURES@

3. Simulation speed
===================

@SPEED@
