* Comparator threshold on a rising and a falling staircase, for the model
* ------------------------------------------------------------------------------
* comparator_offset.sp    Comparator offset and hysteresis at its clock
* ------------------------------------------------------------------------------

.param period = 390.625n
.param ramp   = 2u

* ------------------------------------------------------------------------------
* Supply, bias, clock and reset
* ------------------------------------------------------------------------------

VSUP  SUP   0 PWL(0 0 {ramp} {vdd})
RSUP  SUP   VDD 1
BVCM  VCMS  0 V = 0.5*v(SUP)
IBIAS 0 IBS PWL(0 0 {ramp} 10u)
RIBS  IBS 0 10meg
RIB   IBS IBIAS 1k
VCK   CK01 0 PULSE(0 1 0 1n 1n {period/2-1n} {period})
BCLK  CLKS 0 V = v(CK01)*v(SUP)
RCLK  CLKS CLK 50
BRST  RSTS 0 V = v(RS01)*v(SUP)
RRST  RSTS RST_N 50

* Differential input about VCM, as the second integrator's output sits,
* through about the output resistance of the op-amp at its held level
BINP  INPS  0 V = v(VCMS) + 0.5*v(DIFF)
BINN  INNS  0 V = v(VCMS) - 0.5*v(DIFF)
RINP  INPS  INP 1k
RINN  INNS  INN 1k
CINP  INP   0 0.5p
CINN  INN   0 0.5p

* reset release and the staircase, one level a cycle
*@STIMULUS

* ------------------------------------------------------------------------------
* Comparator with its clock and loads
* ------------------------------------------------------------------------------

XBIAS VDD 0 IBIAS VCMI IB1 IB2 IB3 bias
XCLK  VDD 0 CLK P1 P1B P2 P2B P1E P1EB P2E P2EB clock_gen
XCMP  VDD 0 INP INN P1E RST_N V VB BS IB3 comparator
CV    V  0 200f
CVB   VB 0 200f
RBS   BS BSL 100
CBS   BSL 0 2p

.options reltol=1e-3 klu

.control
save v(bs) v(vdd)
*@RUN
let bs = v(bs)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata comparator.txt bs supply
.endc

.end
