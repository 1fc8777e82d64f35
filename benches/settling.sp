* First integrator settling on its largest steps, with its real loads

.include design/integrator1.sp
.include design/integrator2.sp

.param period = 390.625n
.param ramp   = 2u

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

VCK   CK01 0 PULSE(0 1 0 1n 1n {period/2-1n} {period})
BCLK  CLKS 0 V = v(CK01)*v(SUP)
RCLK  CLKS CLK 50
VRST  RS01 0 PWL(0 0 {8.25*period} 0 {8.25*period+1n} 1)
BRST  RSTS 0 V = v(RS01)*v(SUP)
RRST  RSTS RST_N 50

* Largest steps, x = +0.9 FS with v = -1 and -0.9 FS with v = +1, in cycles
* 8 to 11 just after the reset and again in cycles 16 to 19, after four
* cycles of x = 0; the modulator counts from 16 cycles after RST_N rises
VXIN  XIN 0 PWL(0 0.9 {8.75*period} 0.9 {8.75*period+1n} -0.9 {9.75*period} -0.9 {9.75*period+1n} 0.9
+ {10.75*period} 0.9 {10.75*period+1n} -0.9 {11.75*period} -0.9 {11.75*period+1n} 0
+ {15.75*period} 0 {15.75*period+1n} 0.9 {16.75*period} 0.9 {16.75*period+1n} -0.9
+ {17.75*period} -0.9 {17.75*period+1n} 0.9 {18.75*period} 0.9 {18.75*period+1n} -0.9)
BINP  INPS  0 V = (0.5 + 0.5*v(XIN)/{vdd})*v(SUP)
BINN  INNS  0 V = (0.5 - 0.5*v(XIN)/{vdd})*v(SUP)
RINP  INPS  INP 200
RINN  INNS  INN 200
VBIT  BIT01 0 PWL(0 0 {9.1*period} 0 {9.1*period+1n} 1 {10.1*period} 1 {10.1*period+1n} 0
+ {11.1*period} 0 {11.1*period+1n} 1 {12.1*period} 1 {12.1*period+1n} 0 {13.1*period} 0 {13.1*period+1n} 1
+ {14.1*period} 1 {14.1*period+1n} 0 {15.1*period} 0 {15.1*period+1n} 1 {16.1*period} 1 {16.1*period+1n} 0
+ {17.1*period} 0 {17.1*period+1n} 1 {18.1*period} 1 {18.1*period+1n} 0 {19.1*period} 0 {19.1*period+1n} 1)
BV    VS  0 V = v(BIT01)*v(SUP)
BVB   VBS 0 V = (1 - v(BIT01))*v(SUP)
RV    VS  V  200
RVB   VBS VB 200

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

* 0.1% of the step is 0.5 mV, so voltages are solved to 0.1 mV
.options reltol=1e-4

.control
save v(y1p) v(y1n) v(xint1.sump) v(xint1.sumn) v(xint1.bpp) v(xint1.bpn)
tran 0.5n 7.9u 0 0.5n
meas tran sump_min min v(xint1.sump) from=2u to=7.9u
meas tran sumn_min min v(xint1.sumn) from=2u to=7.9u
meas tran bpp_min  min v(xint1.bpp)  from=2u to=7.9u
meas tran bpn_min  min v(xint1.bpn)  from=2u to=7.9u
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
.endc

.end
