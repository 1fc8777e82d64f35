* Comparator threshold after a held input, by bisection within one run
* ------------------------------------------------------------------------------
* comparator_threshold.sp    Comparator threshold after held inputs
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

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* The held level and the two levels under test, which the run sets between
* decisions, are mixed by weights that move over 60 ns in the integrating
* phase, as y2 moves. The source impedance is about the output resistance of
* ota2 holding y2, with the wire load of y2.
*@STIMULUS
BDIFF DIFF  0 V = v(HELD) + v(MOVEA)*(v(TESTA) - v(HELD)) + v(MOVEB)*(v(TESTB) - v(HELD))
BINP  INPS  0 V = v(VCMS) + 0.5*v(DIFF)
BINN  INNS  0 V = v(VCMS) - 0.5*v(DIFF)
RINP  INPS  INP 1k
RINN  INNS  INN 1k
CINP  INP   0 20f
CINN  INN   0 20f

* ------------------------------------------------------------------------------
* Comparator with its clock and loads
* ------------------------------------------------------------------------------

XBIAS VDD 0 IBIAS VCMI IB1 IB2 IB3 bias
XCLK  VDD 0 CLK P1 P1B P2 P2B P1E P1EB P2E P2EB clock_gen
XCMP  VDD 0 INP INN P1E RST_N V VB BS IB3 comparator
CP1E  P1E 0 100f
CV    V   0 200f
CVB   VB  0 200f
RBS   BS  BSL 100
CBS   BSL 0 2p

.options reltol=1e-3

* The run stops after each decision under test to set the next level. KLU is
* left off, because at ff_hot it took about 47 Newton iterations a time point
* on this circuit against about 5 with the default solver.
.control
save v(bs)
*@RUN
set wr_singlescale
set wr_vecnames
wrdata comparator.txt v(bs)
.endc

.end
