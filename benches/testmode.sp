* Iwami-Sigma test mode from power-up, with the sequencer in the loop

.include benches/whole_circuit.inc

BINP  INPS  0 V = 0.5*v(SUP)
BINN  INNS  0 V = 0.5*v(SUP)
RINP  INPS  INP 200
RINN  INNS  INN 200
BTEST TESTS 0 V = v(SUP)
RTEST TESTS TEST 50

.options reltol=2e-3

* KLU takes about a fifth less time than the default solver here
.options klu

.control
save v(bs) v(done) v(fail) v(vdd)
tran 10n 125u
meas tran done_end find v(done) at=124.9u
meas tran fail_end find v(fail) at=124.9u
meas tran vdd_end  find v(vdd)  at=124.9u
let test_pass = (done_end gt vdd_end/2) and (fail_end lt vdd_end/2)
print test_pass
let bs = v(bs)
set wr_singlescale
set wr_vecnames
wrdata testmode.txt bs
.endc

.end
