* ------------------------------------------------------------------------------
* output_clamp.sp    Differential clamp across an integrator output
* ------------------------------------------------------------------------------

* Two diode-connected NMOS in series each way conduct above about 1.4 V of
* differential output at the fast hot corner, so an overloaded integrator
* stops 0.25 V inside the rails, where the clock edges can't kick it past
* them. Normal swing peaks at 0.9 V differential, where the pair leaks tens of
* nA at most.

.subckt output_clamp P N VSS

XM1  P   P   MP  VSS sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA at 1.5 V, ff_hot
XM2  MP  MP  N   VSS sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM3  N   N   MN  VSS sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4  MN  MN  P   VSS sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends output_clamp
