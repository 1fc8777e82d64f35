* Iwami-Sigma device voltages through power-up, FS steps and test mode

.include benches/whole_circuit.inc
.include build/stress/edges.inc
.include build/stress/save.inc

* RST_N pulses low in cycle 44, with the integrators clamped and the input
* still at -1 FS, and again in cycle 67, after test mode
.param reset_pulse_1 = {44.25*period}
.param reset_pulse_2 = {67.25*period}

* input in FS: +1 from cycle 32, -1 from 40, 0 from 48
VXIN  XIN 0 PWL(0 0 {32.25*period} 0 {32.25*period+1n} 1 {40.75*period} 1 {40.75*period+1n} -1
+ {48.75*period} -1 {48.75*period+1n} 0)
BINP  INPS  0 V = (0.5 + 0.5*v(XIN)/{vdd})*v(SUP)
BINN  INNS  0 V = (0.5 - 0.5*v(XIN)/{vdd})*v(SUP)
RINP  INPS  INP 200
RINN  INNS  INN 200

* test mode from cycle 48 to 64
VTS   TS01  0 PWL(0 0 {48.75*period} 0 {48.75*period+1n} 1 {64.75*period} 1 {64.75*period+1n} 0)
BTEST TESTS 0 V = v(TS01)*v(SUP)
RTEST TESTS TEST 50

* The default solver is kept: with KLU the run stopped on a time step too
* small at test entry, within the 10 ps steps.
.control
tran 2n 28.125u
write stress.raw
.endc

.end
