* Iwami-Sigma test mode from power-up, with the sequencer in the loop

.include benches/whole_circuit.inc

BINP  INPS  0 V = 0.5*v(SUP)
BINN  INNS  0 V = 0.5*v(SUP)
RINP  INPS  INP 200
RINN  INNS  INN 200
BTEST TESTS 0 V = v(SUP)
RTEST TESTS TEST 50

* Tolerances of the whole-circuit transients but the settling and stress
* benches: a charge tolerance of 0.1 fC (the default is 0.01 fC), 100 pA,
* 10 uV and a relative tolerance of 3e-3, with time steps of at most 40 ns,
* took 48% of the Newton iterations of reltol 2e-3 with the other defaults
* and 10 ns steps. Over 48 cycles at tt and +0.5 FS the bits were the same,
* and y1 and y2 within 0.7 mV of a run at reltol 5e-4 with the defaults.
.options reltol=3e-3 chgtol=1e-13 abstol=1e-10 vntol=1e-5 klu

.control
save v(bs) v(done) v(fail) v(vdd)
tran 10n 118.75u 0 40n
meas tran done_end find v(done) at=118.65u
meas tran fail_end find v(fail) at=118.65u
meas tran vdd_end  find v(vdd)  at=118.65u
let test_pass = (done_end gt vdd_end/2) and (fail_end lt vdd_end/2)
print test_pass
let bs = v(bs)
set wr_singlescale
set wr_vecnames
wrdata testmode.txt bs
.endc

.end
