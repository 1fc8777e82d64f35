* Iwami-Sigma device voltages through power-up, FS steps and test mode

.include benches/whole_circuit.inc
.include build/stress/edges.inc
.include build/stress/save.inc

* RST_N rises in cycle 16 (whole_circuit.inc), pulses low in cycle 28, with
* the integrators clamped and the input still at -1 FS, and again in cycle
* 51, after test mode
.param reset_pulse_1 = {28.25*period}
.param reset_pulse_2 = {51.25*period}

* input in FS: +1 from cycle 16, -1 from 24, 0 from 32
VXIN  XIN 0 PWL(0 0 {16.25*period} 0 {16.25*period+1n} 1 {24.75*period} 1 {24.75*period+1n} -1
+ {32.75*period} -1 {32.75*period+1n} 0)
BINP  INPS  0 V = (0.5 + 0.5*v(XIN)/{vdd})*v(SUP)
BINN  INNS  0 V = (0.5 - 0.5*v(XIN)/{vdd})*v(SUP)
RINP  INPS  INP 200
RINN  INNS  INN 200

* test mode from cycle 32 to 48
VTS   TS01  0 PWL(0 0 {32.75*period} 0 {32.75*period+1n} 1 {48.75*period} 1 {48.75*period+1n} 0)
BTEST TESTS 0 V = v(TS01)*v(SUP)
RTEST TESTS TEST 50

* The default solver with 20 ps steps at the edges. With the extraction in
* its sorted order, KLU leaves Newton taking about ten iterations a point
* through the supply ramp (the cause was not traced): at ff_hot the first
* 1 us took 102,634 iterations on KLU against 21,921 on the default solver,
* and the whole run on KLU was stopped unfinished after 95 minutes (design
* notes 4.7).
.control
tran 2n 21.875u
write stress.raw
.endc

.end
