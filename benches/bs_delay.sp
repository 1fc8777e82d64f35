* bs_delay: clock to bitstream delay, clock phases and comparator current
* ------------------------------------------------------------------------------
* bs_delay.sp    Clock-to-bitstream delay with clock_gen and comparator
* ------------------------------------------------------------------------------

.param per     = 390.625n
.param tstart  = 20n
.param vcm     = {vdd/2}

* ------------------------------------------------------------------------------
* Supply, bias and clock
* ------------------------------------------------------------------------------
VSUP  sup   0     {vdd}
RSUP  sup   vdd   1
VAMC  vdd   vddc  0

IIB   vdd   ibx   10u
RIB   ibx   ibias 10k

VCK   ckx   0     pulse(0 {vdd} {tstart} 1n 1n {per/2-1n} {per})
RCK   ckx   clk   100

* Clear held for three cycles, released in phase 2
VRST  rstx  0     pwl(0 0 {tstart+3.5*per} 0 {tstart+3.5*per+1n} {vdd})
RRST  rstx  rst_n 1k

* ------------------------------------------------------------------------------
* Comparator input
* ------------------------------------------------------------------------------
* The difference alternates between +1 mV and -1 mV, changing in phase 2 as
* the second integrator output does.
VINP  inpx  0     pulse({vcm+0.5m} {vcm-0.5m} {tstart+per/2+5n} 1n 1n {per-1n} {2*per})
VINN  innx  0     pulse({vcm-0.5m} {vcm+0.5m} {tstart+per/2+5n} 1n 1n {per-1n} {2*per})
RINP  inpx  inp   2k
RINN  innx  inn   2k
CINP  inp   0     0.2p
CINN  inn   0     0.2p

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------
XBIAS vdd 0 ibias vcmi ib1 ib2 ib3 bias
XCLK  vdd 0 clk p1 p1b p2 p2b p1e p1eb p2e p2eb clock_gen
XCMP  vddc 0 inp inn p1e rst_n out outb bs ib3 comparator

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* Op-amp bias diodes on the other two mirror outputs
XLD1  ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLD2  ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CVCM  vcmi 0 1p

CP1   p1   0 0.3p
CP1B  p1b  0 0.3p
CP2   p2   0 0.3p
CP2B  p2b  0 0.3p
CP1E  p1e  0 0.3p
CP1EB p1eb 0 0.3p
CP2E  p2e  0 0.3p
CP2EB p2eb 0 0.3p

COUT  out  0 0.2p
COUTB outb 0 0.2p
RBS   bs   bsl 100
CBS   bsl  0 2p

.control
save vdd clk p1 p2 p1e p2e bs vamc#branch
tran 50p 5.2u

* ------------------------------------------------------------------------------
* Measured cycles
* ------------------------------------------------------------------------------
* Cycles 5 to 12 follow the clear. Every measure starts from a sentinel so
* that a failed one is caught, and a figure is printed only when every cycle
* gave a value and every decision was right.
let half    = v(vdd)[0]/2
set half    = "$&half"
let tclk    = 390.625e-9
let first   = 5
let last    = 12
let ok      = 1
let dmax    = 0
let nomin   = 1
let nomax   = 0
let leadmin = 1
let k = first
while k le last
  let t0   = 20e-9 + k*tclk - 5e-9
  let t1   = t0 + tclk/2
  let tend = t0 + tclk - 2e-9
  set t0   = "$&t0"
  set t1   = "$&t1"
  set tend = "$&tend"

  let dly = -1
  meas tran dly trig v(clk) val=$half td=$t0 rise=1 targ v(bs) val=$half td=$t0 cross=1
  if (dly lt 0) | (dly gt 100e-9)
    let ok = 0
  else
    let dmax = max(dmax, dly)
  end

  * Even cycles carry +1 mV, so BS must end them high
  let bsend = -1e3
  meas tran bsend find v(bs) at=$tend
  let high = bsend gt half
  let want = (k - 2*floor(k/2)) eq 0
  if (bsend lt -100) | (high ne want)
    let ok = 0
  end

  let nol = -1
  meas tran nol trig v(p2) val=$half td=$t0 fall=1 targ v(p1) val=$half td=$t0 rise=1
  let nor = -1
  meas tran nor trig v(p1) val=$half td=$t1 fall=1 targ v(p2) val=$half td=$t1 rise=1
  let ld1 = -1
  meas tran ld1 trig v(p1e) val=$half td=$t1 fall=1 targ v(p1) val=$half td=$t1 fall=1
  let ld2 = -1
  meas tran ld2 trig v(p2e) val=$half td=$t0 fall=1 targ v(p2) val=$half td=$t0 fall=1
  if (nol lt 0) | (nor lt 0) | (ld1 lt 0) | (ld2 lt 0)
    let ok = 0
  else
    let nomin   = min(nomin, min(nol, nor))
    let nomax   = max(nomax, max(nol, nor))
    let leadmin = min(leadmin, min(ld1, ld2))
  end
  let k = k + 1
end

let tfrom = 20e-9 + first*tclk
let tto   = 20e-9 + (last+1)*tclk
set tfrom = "$&tfrom"
set tto   = "$&tto"
let iavg  = -1
meas tran iavg avg vamc#branch from=$tfrom to=$tto

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if ok
  let bs_delay_ns       = dmax*1e9
  let nonoverlap_min_ns = nomin*1e9
  let nonoverlap_max_ns = nomax*1e9
  let early_lead_min_ns = leadmin*1e9
  print bs_delay_ns nonoverlap_min_ns nonoverlap_max_ns early_lead_min_ns
else
  echo "bs_delay: a cycle failed to measure or decided wrongly"
end
if iavg gt 0
  let comparator_ua = iavg*1e6
  print comparator_ua
end
.endc
.end
