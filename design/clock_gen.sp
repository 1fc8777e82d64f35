* ------------------------------------------------------------------------------
* clock_gen.sp    Non-overlapping two-phase clock with early phases
* ------------------------------------------------------------------------------

* Each phase is a NOR of the clock and the other phase's final output, so a
* phase rises only after the other has fallen at its loaded pin. The early
* phase is tapped two delay stages ahead of its phase, and each complement is
* taken one stage ahead of its true output, so it leads by one stage.
*
* Every switching device has minimum length. A long switching device dumps
* enough channel charge to push its output past the rails, so the delay
* stages are current-starved by long devices whose gates sit at the rails.

.subckt clock_gen VDD VSS CLK P1 P1B P2 P2B P1E P1EB P2E P2EB

* ------------------------------------------------------------------------------
* Input buffer
* ------------------------------------------------------------------------------
XI1P CKN  CLK  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives both NOR gates
XI1N CKN  CLK  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2P CKP  CKN  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N CKP  CKN  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Slow the buffered clock edges, so the NOR pull-up devices turning off
* inject too little charge to lift their inner nodes above VDD
XK1  CKN  VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ about 20 fF
XK2  CKP  VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ about 20 fF

* ------------------------------------------------------------------------------
* Phase 1
* ------------------------------------------------------------------------------
* The feedback input sits next to the output, so the inner node of the
* pull-up stack is never left floating at VDD when the feedback rises.
XS1P  TA1  VSS  VDD VDD sky130_fd_pr__pfet_01v8 L=1.2  W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ starving device sets the non-overlap
XA1P  SA1  CKN  TA1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF1P  NA1  P2   SA1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XA1N  NA1  CKN  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF1N  NA1  P2   VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

XE1P  P1EB NA1  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.3 pF in about 1 ns
XE1N  P1EB NA1  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1P  NB1  NA1  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ predriver
XB1N  NB1  NA1  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG1P  P1E  NB1  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.3 pF in about 1 ns
XG1N  P1E  NB1  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

XC1P  NC1  NB1  SC1P VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ early lead stage
XC1PS SC1P VSS   VDD VDD sky130_fd_pr__pfet_01v8 L=3.3  W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ starving device sets the early advance
XC1N  NC1  NB1  SC1N VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC1NS SC1N VDD   VSS VSS sky130_fd_pr__nfet_01v8 L=3.3  W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ starving device sets the early advance
XD1P  ND1  NC1  SD1P VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ early lead stage
XD1PS SD1P VSS   VDD VDD sky130_fd_pr__pfet_01v8 L=3.3  W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ starving device sets the early advance
XD1N  ND1  NC1  SD1N VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD1NS SD1N VDD   VSS VSS sky130_fd_pr__nfet_01v8 L=3.3  W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ starving device sets the early advance

XH1P  P1B  NC1  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.3 pF in about 1 ns
XH1N  P1B  NC1  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJ1P  P1   ND1  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.3 pF in about 1 ns
XJ1N  P1   ND1  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Phase 2
* ------------------------------------------------------------------------------
XS2P  TA2  VSS  VDD VDD sky130_fd_pr__pfet_01v8 L=1.2  W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ starving device sets the non-overlap
XA2P  SA2  CKP  TA2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XF2P  NA2  P1   SA2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XA2N  NA2  CKP  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF2N  NA2  P1   VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

XE2P  P2EB NA2  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.3 pF in about 1 ns
XE2N  P2EB NA2  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2P  NB2  NA2  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ predriver
XB2N  NB2  NA2  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2P  P2E  NB2  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.3 pF in about 1 ns
XG2N  P2E  NB2  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

XC2P  NC2  NB2  SC2P VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ early lead stage
XC2PS SC2P VSS   VDD VDD sky130_fd_pr__pfet_01v8 L=3.3  W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ starving device sets the early advance
XC2N  NC2  NB2  SC2N VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC2NS SC2N VDD   VSS VSS sky130_fd_pr__nfet_01v8 L=3.3  W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ starving device sets the early advance
XD2P  ND2  NC2  SD2P VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ early lead stage
XD2PS SD2P VSS   VDD VDD sky130_fd_pr__pfet_01v8 L=3.3  W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ starving device sets the early advance
XD2N  ND2  NC2  SD2N VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD2NS SD2N VDD   VSS VSS sky130_fd_pr__nfet_01v8 L=3.3  W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ starving device sets the early advance

XH2P  P2B  NC2  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.3 pF in about 1 ns
XH2N  P2B  NC2  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJ2P  P2   ND2  VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.3 pF in about 1 ns
XJ2N  P2   ND2  VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends clock_gen
