* Both integrators stepped through set inputs and bits, for the model
* ------------------------------------------------------------------------------
* integrators.sp    Charge per cycle, slew and clamp levels of both integrators
* ------------------------------------------------------------------------------

.include design/integrator1.sp
.include design/integrator2.sp

.param period = 390.625n
.param ramp   = 2u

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

VCK   CK01 0 PULSE(0 1 0 1n 1n {period/2-1n} {period})
BCLK  CLKS 0 V = v(CK01)*v(SUP)
RCLK  CLKS CLK 50
BRST  RSTS 0 V = v(RS01)*v(SUP)
RRST  RSTS RST_N 50
BINP  INPS 0 V = (0.5 + 0.5*v(XIN)/{vdd})*v(SUP)
BINN  INNS 0 V = (0.5 - 0.5*v(XIN)/{vdd})*v(SUP)
RINP  INPS INP 200
RINN  INNS INN 200
BV    VS  0 V = v(BIT01)*v(SUP)
BVB   VBS 0 V = (1 - v(BIT01))*v(SUP)
RV    VS  V  200
RVB   VBS VB 200

* reset release, input and bit, one value a cycle
*@STIMULUS

* ------------------------------------------------------------------------------
* Integrators and the comparator as their load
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

* A current tolerance of 100 pA (the default is 1 pA) and a voltage tolerance
* of 10 uV take 54% of the Newton iterations. At tt the fitted charges lay
* within 5e-5 of a run at reltol 5e-4 with the default tolerances, and the
* model's peak SNDR within 0.01 dB. A looser charge tolerance moved the
* fitted x^2 terms by 1e-3 (design notes 4.1), so it keeps its default.
.options reltol=2e-3 abstol=1e-10 vntol=1e-5 klu

.control
save v(y1p) v(y1n) v(y2p) v(y2n)
*@RUN
let y1 = v(y1p) - v(y1n)
let y2 = v(y2p) - v(y2n)
set wr_singlescale
set wr_vecnames
wrdata integrators.txt y1 y2
rusage all
.endc

.end
