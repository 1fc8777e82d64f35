* ------------------------------------------------------------------------------
* modulator.sp    Iwami-Sigma top level
* ------------------------------------------------------------------------------

.subckt modulator VDD VSS INP INN VREFP VREFN VCM IBIAS CLK RST_N TEST BS DONE FAIL

* ------------------------------------------------------------------------------
* Analog core
* ------------------------------------------------------------------------------

XBIAS VDD VSS IBIAS VCMI IB1 IB2 IB3 bias
XCLK  VDD VSS CLK P1 P1B P2 P2B P1E P1EB P2E P2EB clock_gen
XINT1 VDD VSS INP INN VREFP VREFN VCMI VCM IB1 P1 P1B P2 P2B P1E P1EB P2E P2EB
+ V VB TEST TLVL RST_N Y1P Y1N integrator1
XINT2 VDD VSS Y1P Y1N VREFP VREFN VCMI VCM IB2 P1 P1B P2 P2B P1E P1EB P2E P2EB
+ V VB RST_N Y2P Y2N integrator2
XCMP  VDD VSS Y2P Y2N P1E RST_N V VB BS IB3 comparator

* ------------------------------------------------------------------------------
* Test sequencer
* ------------------------------------------------------------------------------

* The input bridges switch at one threshold. With two, the logic sees an
* unknown level on every edge, and Verilog takes 1-x-0 as two falling edges.
ASEQIN [CLK RST_N TEST V] [DCLK DRST DTEST DBIT] seqin
ASEQ   [DCLK DRST DTEST DBIT] [DTLVL DDONE DFAIL] seq
ASEQOUT [DTLVL DDONE DFAIL] [TLVLD DONED FAILD] seqout
.model seqin  adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model seqout dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
.model seq    d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/test_sequencer.vvp"])

* The logic's outputs swing to the supply, as a gate of it powered from VDD
* would, and feed CMOS buffers.
BTL TLVLS 0 V = v(TLVLD)*v(VDD)
BDN DONES 0 V = v(DONED)*v(VDD)
BFL FAILS 0 V = v(FAILD)*v(VDD)
RTL TLVLS TLVLR 1k
RDN DONES DONER 1k
RFL FAILS FAILR 1k
XMTL1     TLM TLVLR VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42         $ minimum buffer
XMTL2     TLM TLVLR VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMTL3     TLVL TLM VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMTL4     TLVL TLM VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDN1     DNM DONER VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDN2     DNM DONER VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDN3     DONE DNM VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ drives a pin
XMDN4     DONE DNM VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFL1     FLM FAILR VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFL2     FLM FAILR VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMFL3     FAIL FLM VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFL4     FAIL FLM VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

CWP1     P1    VSS 150f
CWP1B    P1B   VSS 100f
CWP2     P2    VSS 150f
CWP2B    P2B   VSS 100f
CWP1E    P1E   VSS 100f
CWP1EB   P1EB  VSS 30f
CWP2E    P2E   VSS 100f
CWP2EB   P2EB  VSS 30f
CWV      V     VSS 50f
CWVB     VB    VSS 50f
CWY1P    Y1P   VSS 30f
CWY1N    Y1N   VSS 30f
CWY2P    Y2P   VSS 20f
CWY2N    Y2N   VSS 20f
CWVCMI   VCMI  VSS 50f
CWTLVL   TLVL  VSS 20f

.ends modulator
