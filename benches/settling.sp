* First integrator settling on its largest steps, with its real loads
* ------------------------------------------------------------------------------
* settling.sp    First integrator settling after a reset and in operation
* ------------------------------------------------------------------------------

.include design/integrator1.sp
.include design/integrator2.sp

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* phase2 is the integrating phase. The second run holds it twice as long,
* and its steps give the settled value of each step of the first run.
.param period = 390.625n
.param ramp   = 2u
.param phase2 = {period/2}
.param cycle  = {period/2 + phase2}
.param middle = {period/2 + phase2/2}

* ------------------------------------------------------------------------------
* Supplies, bias and references
* ------------------------------------------------------------------------------

VSUP  SUP   0 PWL(0 0 {ramp} {vdd})
RSUP  SUP   VDD 1
BREFP REFPS 0 V = v(SUP)*(0.5 + 0.5/vdd)
BREFN REFNS 0 V = v(SUP)*(0.5 - 0.5/vdd)
BVCM  VCMS  0 V = 0.5*v(SUP)
RREFP REFPS VREFP 10
RREFN REFNS VREFN 10
RVCM  VCMS  VCM 100
IBIAS 0 IBS PWL(0 0 {ramp} 10u)
RIBS  IBS 0 10meg
RIB   IBS IBIAS 1k

* ------------------------------------------------------------------------------
* Clock, reset, input and bit
* ------------------------------------------------------------------------------

* RST_N rises in cycle 12, seven cycles after the supply ramp, when the
* op-amp output common modes have settled
VCK   CK01 0 PULSE(0 1 0 1n 1n {period/2-1n} {cycle})
BCLK  CLKS 0 V = v(CK01)*v(SUP)
RCLK  CLKS CLK 50
VRST  RS01 0 PWL(0 0 {12*cycle+period/4} 0 {12*cycle+period/4+1n} 1)
BRST  RSTS 0 V = v(RS01)*v(SUP)
RRST  RSTS RST_N 50

* Largest steps, x = +0.9 FS with v = -1 and -0.9 FS with v = +1, in cycles
* 12 to 15 right after the reset and in cycles 18 to 21 after two cycles of
* x = 0. x changes in the integrating phase and v early in the sampling phase.
VXIN  XIN 0 PWL(0 0.9 {12*cycle+middle} 0.9 {12*cycle+middle+1n} -0.9
+ {13*cycle+middle} -0.9 {13*cycle+middle+1n} 0.9 {14*cycle+middle} 0.9 {14*cycle+middle+1n} -0.9
+ {15*cycle+middle} -0.9 {15*cycle+middle+1n} 0 {17*cycle+middle} 0 {17*cycle+middle+1n} 0.9
+ {18*cycle+middle} 0.9 {18*cycle+middle+1n} -0.9 {19*cycle+middle} -0.9 {19*cycle+middle+1n} 0.9
+ {20*cycle+middle} 0.9 {20*cycle+middle+1n} -0.9)
BINP  INPS  0 V = (0.5 + 0.5*v(XIN)/{vdd})*v(SUP)
BINN  INNS  0 V = (0.5 - 0.5*v(XIN)/{vdd})*v(SUP)
RINP  INPS  INP 200
RINN  INNS  INN 200
VBIT  BIT01 0 PWL(0 0 {13*cycle+period/10} 0 {13*cycle+period/10+1n} 1
+ {14*cycle+period/10} 1 {14*cycle+period/10+1n} 0 {15*cycle+period/10} 0 {15*cycle+period/10+1n} 1
+ {16*cycle+period/10} 1 {16*cycle+period/10+1n} 0 {17*cycle+period/10} 0 {17*cycle+period/10+1n} 1
+ {18*cycle+period/10} 1 {18*cycle+period/10+1n} 0 {19*cycle+period/10} 0 {19*cycle+period/10+1n} 1
+ {20*cycle+period/10} 1 {20*cycle+period/10+1n} 0 {21*cycle+period/10} 0 {21*cycle+period/10+1n} 1)
BV    VS  0 V = v(BIT01)*v(SUP)
BVB   VBS 0 V = (1 - v(BIT01))*v(SUP)
RV    VS  V  200
RVB   VBS VB 200

* ------------------------------------------------------------------------------
* First integrator and its loads
* ------------------------------------------------------------------------------

XBIAS VDD 0 IBIAS VCMI IB1 IB2 IB3 bias
XCLK  VDD 0 CLK P1 P1B P2 P2B P1E P1EB P2E P2EB clock_gen
XINT1 VDD 0 INP INN VREFP VREFN VCMI VCM IB1 P1 P1B P2 P2B P1E P1EB P2E P2EB
+ V VB 0 0 RST_N Y1P Y1N integrator1
XINT2 VDD 0 Y1P Y1N VREFP VREFN VCMI VCM IB2 P1 P1B P2 P2B P1E P1EB P2E P2EB
+ V VB RST_N Y2P Y2N integrator2
XCMP  VDD 0 Y2P Y2N P1E RST_N CV CVB BS IB3 comparator
CV    V  0 200f
CVB   VB 0 200f
RBS   BS BSL 100
CBS   BSL 0 2p

* 0.1% of the step is 0.5 mV. These tolerances with 1 ns steps timed the
* eight steps within 0.08 ns (ss_hot) and 0.11 ns (ss_cold) of a run at
* reltol 3e-5 with 0.5 ns steps, in 56% of the CPU time of reltol 1e-4 with
* 0.5 ns steps; at reltol 5e-4 one step was timed 17 ns late (design notes
* 4.1).
.options reltol=2e-4 abstol=1e-10 vntol=1e-5 klu

.control
save v(y1p) v(y1n) v(xint1.sump) v(xint1.sumn) v(xint1.bpp) v(xint1.bpn)
tran 0.5n 8.6u 0 1n
meas tran sump_min min v(xint1.sump) from=2u to=8.6u
meas tran sumn_min min v(xint1.sumn) from=2u to=8.6u
meas tran bpp_min  min v(xint1.bpp)  from=2u to=8.6u
meas tran bpn_min  min v(xint1.bpn)  from=2u to=8.6u
let vsum_min_v = sump_min
if sumn_min lt vsum_min_v
  let vsum_min_v = sumn_min
end
if bpp_min lt vsum_min_v
  let vsum_min_v = bpp_min
end
if bpn_min lt vsum_min_v
  let vsum_min_v = bpn_min
end
print vsum_min_v
let y1 = v(y1p) - v(y1n)
set wr_singlescale
set wr_vecnames
wrdata settling.txt y1

* held integrating phases, up to the end of the last timed step
alterparam phase2 = 390.625n
reset
save v(y1p) v(y1n)
tran 0.5n 12.9u 0 5n
let y1 = v(y1p) - v(y1n)
wrdata settling_long.txt y1
.endc

.end
