* ------------------------------------------------------------------------------
* bias.sp    Bias mirrors and common-mode reference VCMI
* ------------------------------------------------------------------------------

* The IBIAS current runs through a stacked pair of diodes. The lower diode is
* wide enough to sit in moderate inversion, where its Vgs at 10 uA spreads
* least over process and temperature, and its drain is VCMI itself. The tail
* mirrors share that gate, so every output follows the input current.

.subckt bias VDD VSS IBIAS VCMI IB1 IB2 IB3

* Input diode above VCMI
XM1  IBIAS IBIAS VCMI VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=4   nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, keeps the pin low at ss

* VCMI diode, four units of 2.5 uA
XM2A VCMI  VCMI  VSS  VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 0.57 V to 0.68 V over corners
XM2B VCMI  VCMI  VSS  VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit
XM2C VCMI  VCMI  VSS  VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit
XM2D VCMI  VCMI  VSS  VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ unit

* Tail mirrors, 2.5 uA each
XM3  IB1   VCMI  VSS  VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=1.23 nf=1 ad=0.357 as=0.357 pd=3.04 ps=3.04 $ 5% narrow for drain bias near VDD - 0.6 V
XM4  IB2   VCMI  VSS  VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=1.23 nf=1 ad=0.357 as=0.357 pd=3.04 ps=3.04 $ 5% narrow for drain bias near VDD - 0.6 V
XM5  IB3   VCMI  VSS  VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=1.23 nf=1 ad=0.357 as=0.357 pd=3.04 ps=3.04 $ 5% narrow for drain bias near VDD - 0.6 V

* VCMI decoupling
XC1  VCMI  VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.9 pF
XC2  VCMI  VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.9 pF
XC3  VCMI  VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.9 pF
XC4  VCMI  VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ 1.9 pF

.ends bias
