* ------------------------------------------------------------------------------
* whole_circuit.inc    Supplies, clock, reset and loads of whole-circuit runs
* ------------------------------------------------------------------------------

.include design/integrator1.sp
.include design/integrator2.sp
.include design/modulator.sp

.param period  = 390.625n
.param ramp    = 2u
* RST_N rises in cycle 16: the supply ramp ends in cycle 5 and the op-amp
* output common modes settle within 5 cycles of it at every corner (start-up
* bench), so the release comes about 5 cycles after the latest start-up seen
.param release = {16.25*period}
.param clock_stop = 1
.param reset_pulse_1 = 1
.param reset_pulse_2 = 2

* ------------------------------------------------------------------------------
* Supply and bench references, ramped together
* ------------------------------------------------------------------------------

VSUP  SUP   0 PWL(0 0 {ramp} {vdd})
RSUP  SUP   VDD 1
* ngspice misreads a B expression that starts with a braced term, so each
* level is written as v(SUP) times its ratio to VDD.
BREFP REFPS 0 V = v(SUP)*(0.5 + 0.5/vdd)
BREFN REFNS 0 V = v(SUP)*(0.5 - 0.5/vdd)
BVCM  VCMS  0 V = 0.5*v(SUP)
RREFP REFPS VREFP 10
RREFN REFNS VREFN 10
RVCM  VCMS  VCM 100

* Bias current into the IP, with the source's own shunt resistance
IBIAS 0 IBS PWL(0 0 {ramp} 10u)
RIBS  IBS 0 10meg
RIB   IBS IBIAS 1k

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------

VCK   CK01 0 PULSE(0 1 0 1n 1n {period/2-1n} {period})
BCLK  CLKS 0 V = v(CK01)*v(SUP)*u({clock_stop}-time)
RCLK  CLKS CLK 50
* Two one-cycle reset pulses, placed past the end of the run unless a bench
* redefines reset_pulse_1 and reset_pulse_2 after this file
VRST  RS01 0 PWL(0 0 {release} 0 {release+1n} 1
+ {reset_pulse_1} 1 {reset_pulse_1+1n} 0 {reset_pulse_1+period} 0 {reset_pulse_1+period+1n} 1
+ {reset_pulse_2} 1 {reset_pulse_2+1n} 0 {reset_pulse_2+period} 0 {reset_pulse_2+period+1n} 1)
BRST  RSTS 0 V = v(RS01)*v(SUP)
RRST  RSTS RST_N 50

* ------------------------------------------------------------------------------
* Modulator and pin loads
* ------------------------------------------------------------------------------

XMOD  VDD 0 INP INN VREFP VREFN VCM IBIAS CLK RST_N TEST BS DONE FAIL modulator
RBS   BS BSL 100
CBS   BSL 0 2p
RDONE DONE DONEL 100
CDONE DONEL 0 2p
RFAIL FAIL FAILL 100
CFAIL FAILL 0 2p
