* ------------------------------------------------------------------------------
* comparator.sp    Preamplifier, StrongARM latch and set-reset latch
* ------------------------------------------------------------------------------

* The latch has PMOS inputs and resets its internal nodes to VSS, so no node
* precharged to VDD drives a gate when CK rises. The preamplifier also moves
* the input common mode down to where the PMOS latch pair has headroom at
* 1.6 V.

.subckt comparator VDD VSS INP INN CK RST_N OUT OUTB BS IB

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------
* Both stages have plain diode loads. An overdriven stage then leaves its
* starved output a few hundred millivolts low rather than at VSS, and it
* recovers well within the integrating phase. Cross-coupled or current-source
* loads would pull the starved output to VSS.
XP1  IB   IB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=1    W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vdsat for the tails

* First stage
XP2  TA   IB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=1    W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, about 1.4 uA
XP3  AP   INP  TA   VDD sky130_fd_pr__pfet_01v8_lvt L=0.5  W=32   nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 16 um2 for matching
XP4  AN   INN  TA   VDD sky130_fd_pr__pfet_01v8_lvt L=0.5  W=32   nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 16 um2 for matching
XN1  AP   AP   VSS  VSS sky130_fd_pr__nfet_01v8_lvt L=6    W=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ strong inversion, gain about 2.5
XN2  AN   AN   VSS  VSS sky130_fd_pr__nfet_01v8_lvt L=6    W=0.6  nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ strong inversion, gain about 2.5

* Second stage
* The pair is wired crossed, so DP falls as INP rises.
XP24 TB   IB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=1    W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail, about 0.9 uA
XP25 DN   AP   TB   VDD sky130_fd_pr__pfet_01v8_lvt L=0.5  W=16   nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 um2 for matching
XP26 DP   AN   TB   VDD sky130_fd_pr__pfet_01v8_lvt L=0.5  W=16   nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 um2 for matching
XN25 DP   DP   VSS  VSS sky130_fd_pr__nfet_01v8_lvt L=8    W=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output near 0.7 V for the latch pair
XN26 DN   DN   VSS  VSS sky130_fd_pr__nfet_01v8_lvt L=8    W=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output near 0.7 V for the latch pair

* The bleeds and caps hold the starved output above 0.25 V under latch kickback
XP27 DP   IB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=4    W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 70 nA
XP28 DN   IB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=4    W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 70 nA
XC1  DP   VSS  sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ about 35 fF
XC2  DN   VSS  sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ about 35 fF

* ------------------------------------------------------------------------------
* Latch clock
* ------------------------------------------------------------------------------
XP5  CKB  CK   VDD  VDD sky130_fd_pr__pfet_01v8     L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail and four reset gates
XN3  CKB  CK   VSS  VSS sky130_fd_pr__nfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC9  CKB  VSS  sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ about 20 fF, keeps CK edges from lifting CKB past VDD

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
XP6  TL   CKB  VDD  VDD sky130_fd_pr__pfet_01v8     L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch
XP7  XA   DP   TL   VDD sky130_fd_pr__pfet_01v8_lvt L=0.5  W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt for 0.7 V gates, 1 um2 for matching
XP8  XB   DN   TL   VDD sky130_fd_pr__pfet_01v8_lvt L=0.5  W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt for 0.7 V gates, 1 um2 for matching
XP9  LN   LP   XA   VDD sky130_fd_pr__pfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP10 LP   LN   XB   VDD sky130_fd_pr__pfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4  LN   LP   VSS  VSS sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN5  LP   LN   VSS  VSS sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN6  LN   CKB  VSS  VSS sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, small clock coupling
XN7  LP   CKB  VSS  VSS sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, small clock coupling
XN8  XA   CKB  VSS  VSS sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, small clock coupling
XN9  XB   CKB  VSS  VSS sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, small clock coupling

* The falling side couples into the held side at every reset, so the
* outputs carry enough capacitance to stay above VSS - 30 mV
XC3  LN   VSS  sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ about 20 fF
XC4  LP   VSS  sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ about 20 fF

* ------------------------------------------------------------------------------
* Set-reset latch with asynchronous clear
* ------------------------------------------------------------------------------
* Equal inverters load both latch outputs, because any imbalance there is an
* offset. Q is the OAI of (SN or RST) and QB, and QB is the NAND of RN, Q and
* RST_N, so a clear holds Q low and QB high whatever the latch shows.
XP11 SN   LN   VDD  VDD sky130_fd_pr__pfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ equal loads on LN and LP
XN10 SN   LN   VSS  VSS sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP12 RN   LP   VDD  VDD sky130_fd_pr__pfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ equal loads on LN and LP
XN11 RN   LP   VSS  VSS sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP13 RST  RST_N VDD VDD sky130_fd_pr__pfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN12 RST  RST_N VSS VSS sky130_fd_pr__nfet_01v8     L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XC10 RST  VSS  sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ about 10 fF, keeps RST_N edges from lifting RST past VDD

* Slow set and reset edges, and capacitance on Q and QB, keep the charge
* that the latch devices inject on switching from lifting Q or QB past VDD
XC5  SN   VSS  sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ about 10 fF
XC6  RN   VSS  sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ about 10 fF
XC7  Q    VSS  sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ about 20 fF
XC8  QB   VSS  sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ about 20 fF

XP14 Q    QB   VDD  VDD sky130_fd_pr__pfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP15 Q    SN   B1   VDD sky130_fd_pr__pfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XP16 B1   RST  VDD  VDD sky130_fd_pr__pfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN13 Q    QB   B2   VSS sky130_fd_pr__nfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series
XN14 B2   SN   VSS  VSS sky130_fd_pr__nfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN15 B2   RST  VSS  VSS sky130_fd_pr__nfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XP17 QB   RN   VDD  VDD sky130_fd_pr__pfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP18 QB   Q    VDD  VDD sky130_fd_pr__pfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP19 QB   RST_N VDD VDD sky130_fd_pr__pfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN16 QB   RN   B3   VSS sky130_fd_pr__nfet_01v8     L=0.15 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
XN17 B3   Q    B4   VSS sky130_fd_pr__nfet_01v8     L=0.15 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN18 B4   RST_N VSS VSS sky130_fd_pr__nfet_01v8     L=0.15 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------
* Q and QB are both high for a moment at every change, so OUT taken from QB
* and OUTB from Q are both low then, and the reference switches never short.
XP20 OUT  QB   VDD  VDD sky130_fd_pr__pfet_01v8     L=0.15 W=3    nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.2 pF of switch gates
XN19 OUT  QB   VSS  VSS sky130_fd_pr__nfet_01v8     L=0.15 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP21 OUTB Q    VDD  VDD sky130_fd_pr__pfet_01v8     L=0.15 W=3    nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.2 pF of switch gates
XN20 OUTB Q    VSS  VSS sky130_fd_pr__nfet_01v8     L=0.15 W=1.5  nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

XP22 QI   Q    VDD  VDD sky130_fd_pr__pfet_01v8     L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ predriver
XN21 QI   Q    VSS  VSS sky130_fd_pr__nfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP23 BS   QI   VDD  VDD sky130_fd_pr__pfet_01v8     L=0.15 W=8    nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 pF pin load
XN24 BS   QI   VSS  VSS sky130_fd_pr__nfet_01v8     L=0.15 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends comparator
