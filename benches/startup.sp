* Iwami-Sigma start-up of the op-amp output common modes

.include benches/whole_circuit.inc

BINP  INPS  0 V = 0.5*v(SUP)
BINN  INNS  0 V = 0.5*v(SUP)
RINP  INPS  INP 200
RINN  INNS  INN 200
VTEST TEST  0 0

* Tolerances of the whole-circuit transients but the settling and stress
* benches: a charge tolerance of 0.1 fC (the default is 0.01 fC), 100 pA,
* 10 uV and a relative tolerance of 3e-3, with time steps of at most 40 ns,
* took 48% of the Newton iterations of reltol 2e-3 with the other defaults
* and 10 ns steps. Over 48 cycles at tt and +0.5 FS the bits were the same,
* and y1 and y2 within 0.7 mV of a run at reltol 5e-4 with the defaults.
.options reltol=3e-3 chgtol=1e-13 abstol=1e-10 vntol=1e-5 klu

.control
save v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n) v(vcm)
tran 10n 25u 0 40n
let y1p = v(xmod.y1p)
let y1n = v(xmod.y1n)
let y2p = v(xmod.y2p)
let y2n = v(xmod.y2n)
let vcm = v(vcm)
set wr_singlescale
set wr_vecnames
wrdata startup.txt y1p y1n y2p y2n vcm
.endc

.end
