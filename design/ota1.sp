* ------------------------------------------------------------------------------
* ota1.sp    Two-stage Miller op-amp of the first integrator
* ------------------------------------------------------------------------------

.subckt ota1 VDD VSS INP INN OUTP OUTN VCM IB P1 P1B P2 P2B

* Bias reference
XMB   IB     IB     VDD    VDD  sky130_fd_pr__pfet_01v8      L=1    W=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ unit of 2.5 uA, low Vdsat

* Input stage
XMT   tail   IB     VDD    VDD  sky130_fd_pr__pfet_01v8      L=1    W=28   nf=7  ad=4.64   as=4.64   pd=34.32  ps=34.32  $ 7 units, 17.5 uA, saturated at ss_cold
XM1P  stagep INP    tail   VDD  sky130_fd_pr__pfet_01v8_lvt  L=1.5  W=60   nf=6  ad=8.7    as=11.6   pd=61.74  ps=82.32  $ near weak inversion for gm
XM1N  stagen INN    tail   VDD  sky130_fd_pr__pfet_01v8_lvt  L=1.5  W=60   nf=6  ad=8.7    as=11.6   pd=61.74  ps=82.32  $ long for low gds

* Start-up bleed
* One unit feeds each first-stage node, so the output stage still pulls down
* when a high input common mode starves the pair at power-up.
XMLP  stagep IB     VDD    VDD  sky130_fd_pr__pfet_01v8      L=1    W=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 1 unit, 2.5 uA
XMLN  stagen IB     VDD    VDD  sky130_fd_pr__pfet_01v8      L=1    W=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 1 unit, 2.5 uA

* Split loads
* The cross-coupled devices cancel 13/14 of the diode conductance for the
* differential signal, while the common mode sees all of it.
XMDP  stagep stagep VSS    VSS  sky130_fd_pr__nfet_01v8      L=2    W=7    nf=14 ad=1.015  as=1.16   pd=11.06  ps=12.64  $ 14 units, sets first-stage level
XMDN  stagen stagen VSS    VSS  sky130_fd_pr__nfet_01v8      L=2    W=7    nf=14 ad=1.015  as=1.16   pd=11.06  ps=12.64  $ 14 units, sets first-stage level
XMXP  stagep stagen VSS    VSS  sky130_fd_pr__nfet_01v8      L=2    W=6.5  nf=13 ad=1.015  as=1.015  pd=11.06  ps=11.06  $ 13 units, load conductance stays positive
XMXN  stagen stagep VSS    VSS  sky130_fd_pr__nfet_01v8      L=2    W=6.5  nf=13 ad=1.015  as=1.015  pd=11.06  ps=11.06  $ 13 units, load conductance stays positive

* Output stage
XM6P  OUTP   stagep VSS    VSS  sky130_fd_pr__nfet_01v8      L=2    W=18   nf=12 ad=2.61   as=3.045  pd=21.18  ps=24.71  $ 4/3 of load width, 15 uA
XM6N  OUTN   stagen VSS    VSS  sky130_fd_pr__nfet_01v8      L=2    W=18   nf=12 ad=2.61   as=3.045  pd=21.18  ps=24.71  $ 4/3 of load width, 15 uA
XM7P  OUTP   cmgate VDD    VDD  sky130_fd_pr__pfet_01v8      L=1    W=24   nf=6  ad=3.48   as=4.64   pd=25.74  ps=34.32  $ 6 units, slews the Cint1 charge
XM7N  OUTN   cmgate VDD    VDD  sky130_fd_pr__pfet_01v8      L=1    W=24   nf=6  ad=3.48   as=4.64   pd=25.74  ps=34.32  $ 6 units, slews the Cint1 charge

* Miller compensation
XRZP  stagep zerop  VSS         sky130_fd_pr__res_high_po    w=0.35 l=8                                                  $ about 8 kohm, no doublet below 20 MHz
XRZN  stagen zeron  VSS         sky130_fd_pr__res_high_po    w=0.35 l=8                                                  $ about 8 kohm, no doublet below 20 MHz
XCCP  zerop  OUTP               sky130_fd_pr__cap_mim_m3_1   w=22   l=22                                                 $ 1 pF, GBW above 17 MHz
XCCN  zeron  OUTN               sky130_fd_pr__cap_mim_m3_1   w=22   l=22                                                 $ 1 pF, GBW above 17 MHz

* Common-mode sense
XCSP  OUTP   cmgate             sky130_fd_pr__cap_mim_m3_1   w=8.5  l=8.5                                                $ 150 fF, fast common-mode recovery
XCSN  OUTN   cmgate             sky130_fd_pr__cap_mim_m3_1   w=8.5  l=8.5                                                $ 150 fF, fast common-mode recovery

* Common-mode refresh
* Each refresh capacitor takes VCM - IB in phase 2 and is laid across its sense
* capacitor in phase 1, so cmgate settles at IB when the output common mode is VCM.
XCRP  cmoutp cmgatep            sky130_fd_pr__cap_mim_m3_1   w=6    l=6                                                  $ 76 fF, a fifth of cmgate per cycle
XCRN  cmoutn cmgaten            sky130_fd_pr__cap_mim_m3_1   w=6    l=6                                                  $ 76 fF, a fifth of cmgate per cycle
XSA1  cmoutp P2     VCM    VSS  sky130_fd_pr__nfet_01v8_lvt  L=0.15 W=0.42 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum, tens of fF only
XSA2  cmoutp P2B    VCM    VDD  sky130_fd_pr__pfet_01v8_lvt  L=0.35 W=0.42 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum
XSB1  cmgatep P2    IB     VSS  sky130_fd_pr__nfet_01v8_lvt  L=0.15 W=0.42 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum
XSB2  cmgatep P2B   IB     VDD  sky130_fd_pr__pfet_01v8_lvt  L=0.35 W=0.42 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum
XSC1  cmoutp P1     OUTP   VSS  sky130_fd_pr__nfet_01v8_lvt  L=0.15 W=0.42 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum
XSC2  cmoutp P1B    OUTP   VDD  sky130_fd_pr__pfet_01v8_lvt  L=0.35 W=0.42 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum
XSD1  cmgatep P1    cmgate VSS  sky130_fd_pr__nfet_01v8_lvt  L=0.15 W=0.42 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum
XSD2  cmgatep P1B   cmgate VDD  sky130_fd_pr__pfet_01v8_lvt  L=0.35 W=0.42 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum
XSE1  cmoutn P2     VCM    VSS  sky130_fd_pr__nfet_01v8_lvt  L=0.15 W=0.42 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum
XSE2  cmoutn P2B    VCM    VDD  sky130_fd_pr__pfet_01v8_lvt  L=0.35 W=0.42 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum
XSF1  cmgaten P2    IB     VSS  sky130_fd_pr__nfet_01v8_lvt  L=0.15 W=0.42 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum
XSF2  cmgaten P2B   IB     VDD  sky130_fd_pr__pfet_01v8_lvt  L=0.35 W=0.42 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum
XSG1  cmoutn P1     OUTN   VSS  sky130_fd_pr__nfet_01v8_lvt  L=0.15 W=0.42 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum
XSG2  cmoutn P1B    OUTN   VDD  sky130_fd_pr__pfet_01v8_lvt  L=0.35 W=0.42 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum
XSH1  cmgaten P1    cmgate VSS  sky130_fd_pr__nfet_01v8_lvt  L=0.15 W=0.42 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum
XSH2  cmgaten P1B   cmgate VDD  sky130_fd_pr__pfet_01v8_lvt  L=0.35 W=0.42 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum

.ends ota1
