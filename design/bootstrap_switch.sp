* ------------------------------------------------------------------------------
* bootstrap_switch.sp    Bootstrapped sampling switch with switched p-well
* ------------------------------------------------------------------------------

.subckt bootstrap_switch VDD VSS CK IN OUTA OUTB

* Phase buffers
XM1   ckb   CK    VDD   VDD   sky130_fd_pr__pfet_01v8  L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ light load on the 1 kohm phase line
XM2   ckb   CK    VSS   VSS   sky130_fd_pr__nfet_01v8  L=0.15 W=0.5  nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM3   ckd   ckb   VDD   VDD   sky130_fd_pr__pfet_01v8  L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4   ckd   ckb   VSS   VSS   sky130_fd_pr__nfet_01v8  L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5   ckbd  ckd   VDD   VDD   sky130_fd_pr__pfet_01v8  L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ fast rise, turn-off starts early
XM6   ckbd  ckd   VSS   VSS   sky130_fd_pr__nfet_01v8  L=0.5  W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ slow fall sets the hold window
XM7   VSS   ckbd  VSS   VSS   sky130_fd_pr__nfet_01v8  L=1    W=3    nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58               $ MOS cap, hold window about 0.5 ns

* Boost capacitor and well pull-down
XC1   top   bot   sky130_fd_pr__cap_mim_m3_1 W=8.7 L=8.7                                                                $ 150 fF, boost above 0.8 VDD
XM8   VDD   gate  top   top   sky130_fd_pr__pfet_01v8  L=0.35 W=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ wide for charge sharing, long for leakage
XM9   bot   ckbd  VSS   VSS   sky130_fd_pr__nfet_01v8  L=1    W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ weak, the gate falls before the well
XM10  bot   ckd   hold  VSS   sky130_fd_pr__nfet_01v8  L=0.15 W=3    nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58               $ holds bot at VSS in the hold window
XM11  hold  ckbd  VSS   VSS   sky130_fd_pr__nfet_01v8  L=0.15 W=3    nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Gate drive
* The weak XM9 pulls bot to VSS only after the gate has discharged, so the gate
* never sits more than 2 V above the well.
XM12  gate  pgate top   top   sky130_fd_pr__pfet_01v8  L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ gate rise slower than Ron*Cs
XM13  pgate ckd   VDD   VDD   sky130_fd_pr__pfet_01v8  L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM14  pgate ckd   bot   VSS   sky130_fd_pr__nfet_01v8  L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM15  pgate gate  bot   bot   sky130_fd_pr__nfet_01v8  L=1    W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ long, limits the kick onto bot at turn-off
XM16  VSS   pgate VSS   VSS   sky130_fd_pr__nfet_01v8  L=1    W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ MOS cap against clock kick
XM17  gate  VDD   casc  VSS   sky130_fd_pr__nfet_01v8  L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ cascode, gate-drain stays below 2 V
XM18  casc  ckb   disc  VSS   sky130_fd_pr__nfet_01v8  L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM19  disc  ckbd  VSS   VSS   sky130_fd_pr__nfet_01v8  L=0.15 W=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Switches in the isolated p-well
XM20  bot   gate  IN    bot   sky130_fd_pr__nfet_01v8  L=0.5  W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ weak, the well trails the outputs
XM21  OUTA  gate  IN    bot   sky130_fd_pr__nfet_01v8  L=0.15 W=5.5  nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58           $ 11 of 16, Ron near 120 ohm at ss
XM22  OUTB  gate  IN    bot   sky130_fd_pr__nfet_01v8  L=0.15 W=2.5  nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58             $ 5 of 16
* The kit's 1 nohm series resistance stalls the transient, so rs_int is set to zero.
XD1   bot   VDD   sky130_fd_pr__diode_pw2nd_05v5 area=50 perim=30 rs_int=0                                              $ p-well to deep n-well, 50 um2

.ends bootstrap_switch
