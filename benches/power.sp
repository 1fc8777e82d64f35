* Iwami-Sigma power while converting 0.5 FS, then with the clock stopped

.include benches/whole_circuit.inc

* converting from cycle 32 to 64, 16 cycles after RST_N rises; the clock
* stops low in cycle 64, so cycles 68 to 72 give the static part
.param clock_stop = {64.75*period}

BINP  INPS  0 V = v(SUP)*(0.5 + 0.25/vdd)
BINN  INNS  0 V = v(SUP)*(0.5 - 0.25/vdd)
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
save v(sup) i(vsup) v(refps) i(brefp) v(refns) i(brefn) v(vcms) i(bvcm) v(ibias)
tran 10n 28.125u 0 40n
let psup = -v(sup)*i(vsup)
let pref = -v(refps)*i(brefp) - v(refns)*i(brefn) - v(vcms)*i(bvcm)
let pbias = 10u*v(ibias)
meas tran supply_w    avg psup  from=12.5u to=25u
meas tran static_w    avg psup  from=26.5625u to=28.125u
meas tran reference_w avg pref  from=12.5u to=25u
meas tran bias_w      avg pbias from=12.5u to=25u
let supply_uw = supply_w*1e6
let static_uw = static_w*1e6
let switching_uw = (supply_w - static_w)*1e6
let reference_uw = reference_w*1e6
let bias_uw = bias_w*1e6
let total_uw = (supply_w + reference_w + bias_w)*1e6
print supply_uw static_uw switching_uw reference_uw bias_uw total_uw

* reference currents, out of each bench source into the pin
let irefp = -i(brefp)
let irefn = -i(brefn)
let irefp_abs = abs(irefp)
let irefn_abs = abs(irefn)
meas tran irefp_avg avg irefp     from=12.5u to=25u
meas tran irefn_avg avg irefn     from=12.5u to=25u
meas tran irefp_pk  max irefp_abs from=12.5u to=25u
meas tran irefn_pk  max irefn_abs from=12.5u to=25u
let vrefp_avg_ua  = irefp_avg*1e6
let vrefn_avg_ua  = irefn_avg*1e6
let vrefp_peak_ua = irefp_pk*1e6
let vrefn_peak_ua = irefn_pk*1e6
print vrefp_avg_ua vrefn_avg_ua vrefp_peak_ua vrefn_peak_ua
.endc

.end
