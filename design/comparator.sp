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
XP1  IB   IB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=1    W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vdsat for the tail
XP2  TP   IB   VDD  VDD sky130_fd_pr__pfet_01v8_lvt L=1    W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of IB, 1.25 uA tail
XP3  DP   INP  TP   VDD sky130_fd_pr__pfet_01v8_lvt L=0.5  W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 0.8 V input
XP4  DN   INN  TP   VDD sky130_fd_pr__pfet_01v8_lvt L=0.5  W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 0.8 V input
XN1  DP   DP   VSS  VSS sky130_fd_pr__nfet_01v8     L=1    W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low gm for gain, output near 0.6 V
XN2  DN   DN   VSS  VSS sky130_fd_pr__nfet_01v8     L=1    W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low gm for gain, output near 0.6 V
XN22 DP   DN   VSS  VSS sky130_fd_pr__nfet_01v8     L=1    W=0.7  nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ cancels 70% of the diode gm
XN23 DN   DP   VSS  VSS sky130_fd_pr__nfet_01v8     L=1    W=0.7  nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ cancels 70% of the diode gm
XC1  DP   VSS  sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ absorbs kickback with the other side starved
XC2  DN   VSS  sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ absorbs kickback with the other side starved

* ------------------------------------------------------------------------------
* Latch clock
* ------------------------------------------------------------------------------
XP5  CKB  CK   VDD  VDD sky130_fd_pr__pfet_01v8     L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail and four reset gates
XN3  CKB  CK   VSS  VSS sky130_fd_pr__nfet_01v8     L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
XP6  TL   CKB  VDD  VDD sky130_fd_pr__pfet_01v8     L=0.15 W=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch
XP7  XA   DP   TL   VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt for 0.7 V gates at 1.6 V
XP8  XB   DN   TL   VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt for 0.7 V gates at 1.6 V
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
