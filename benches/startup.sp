* Iwami-Sigma start-up of the op-amp output common modes

.include benches/whole_circuit.inc

BINP  INPS  0 V = 0.5*v(SUP)
BINN  INNS  0 V = 0.5*v(SUP)
RINP  INPS  INP 200
RINN  INNS  INN 200
VTEST TEST  0 0

* KLU takes about a fifth less time than the default solver here
.options klu

.control
save v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n) v(vcm)
tran 10n 25u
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
