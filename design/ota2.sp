* ------------------------------------------------------------------------------
* ota2.sp    Two-stage Miller op-amp of the second integrator
* ------------------------------------------------------------------------------

.subckt ota2 VDD VSS INP INN OUTP OUTN VCM IB P1 P1B P2 P2B

* Bias reference
XMB   IB     IB     VDD    VDD  sky130_fd_pr__pfet_01v8      L=1    W=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ unit of 2.5 uA, low Vdsat

* Input stage
XMT   tail   IB     VDD    VDD  sky130_fd_pr__pfet_01v8      L=1    W=16   nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74  $ 4 units, 10 uA
XM1P  stagep INP    tail   VDD  sky130_fd_pr__pfet_01v8_lvt  L=1.5  W=60   nf=6  ad=8.7    as=11.6   pd=61.74  ps=82.32  $ near weak inversion for gm
XM1N  stagen INN    tail   VDD  sky130_fd_pr__pfet_01v8_lvt  L=1.5  W=60   nf=6  ad=8.7    as=11.6   pd=61.74  ps=82.32  $ long for low gds

* Start-up bleed
* A small current feeds each first-stage node, so the output stage still
* pulls down when a high input common mode starves the pair at power-up. Its
* mismatch is an input offset against the pair's small gm, so each bleed is
* two stacks of two units, the current of one unit on four times its area.
XMLP1 bleedp IB     VDD    VDD  sky130_fd_pr__pfet_01v8      L=1    W=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ two stacks of two units, 2.5 uA
XMLP2 stagep IB     bleedp VDD  sky130_fd_pr__pfet_01v8      L=1    W=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ four times the area of one unit
XMLP3 bleedp IB     VDD    VDD  sky130_fd_pr__pfet_01v8      L=1    W=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMLP4 stagep IB     bleedp VDD  sky130_fd_pr__pfet_01v8      L=1    W=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMLN1 bleedn IB     VDD    VDD  sky130_fd_pr__pfet_01v8      L=1    W=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ two stacks of two units, 2.5 uA
XMLN2 stagen IB     bleedn VDD  sky130_fd_pr__pfet_01v8      L=1    W=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ four times the area of one unit
XMLN3 bleedn IB     VDD    VDD  sky130_fd_pr__pfet_01v8      L=1    W=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMLN4 stagen IB     bleedn VDD  sky130_fd_pr__pfet_01v8      L=1    W=4    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58

* Split loads
* The cross-coupled devices cancel 13/14 of the diode conductance for the
* differential signal, while the common mode sees all of it.
XMDP  stagep stagep VSS    VSS  sky130_fd_pr__nfet_01v8      L=2    W=7    nf=14 ad=1.015  as=1.16   pd=11.06  ps=12.64  $ 14 units, sets first-stage level
XMDN  stagen stagen VSS    VSS  sky130_fd_pr__nfet_01v8      L=2    W=7    nf=14 ad=1.015  as=1.16   pd=11.06  ps=12.64  $ 14 units, sets first-stage level
XMXP  stagep stagen VSS    VSS  sky130_fd_pr__nfet_01v8      L=2    W=6.5  nf=13 ad=1.015  as=1.015  pd=11.06  ps=11.06  $ 13 units, load conductance stays positive
XMXN  stagen stagep VSS    VSS  sky130_fd_pr__nfet_01v8      L=2    W=6.5  nf=13 ad=1.015  as=1.015  pd=11.06  ps=11.06  $ 13 units, load conductance stays positive

* Output stage
XM6P  OUTP   stagep VSS    VSS  sky130_fd_pr__nfet_01v8      L=2    W=9    nf=6  ad=1.305  as=1.74   pd=10.74  ps=14.32  $ 2/3 of load width, 5 uA
XM6N  OUTN   stagen VSS    VSS  sky130_fd_pr__nfet_01v8      L=2    W=9    nf=6  ad=1.305  as=1.74   pd=10.74  ps=14.32  $ 2/3 of load width, 5 uA
XM7P  OUTP   cmgate VDD    VDD  sky130_fd_pr__pfet_01v8      L=1    W=8    nf=2  ad=1.16   as=1.74   pd=8.58   ps=12.87  $ 2 units, matches M6 at cmgate = IB
XM7N  OUTN   cmgate VDD    VDD  sky130_fd_pr__pfet_01v8      L=1    W=8    nf=2  ad=1.16   as=1.74   pd=8.58   ps=12.87  $ 2 units, matches M6 at cmgate = IB

* Miller compensation
XRZP  stagep zerop  VSS         sky130_fd_pr__res_high_po    w=0.35 l=19                                                 $ about 19 kohm, zero above unity gain
XRZN  stagen zeron  VSS         sky130_fd_pr__res_high_po    w=0.35 l=19                                                 $ about 19 kohm, zero above unity gain
XCCP  zerop  OUTP               sky130_fd_pr__cap_mim_m3_1   w=19.85 l=19.85                                             $ 0.8 pF, GBW above 13 MHz
XCCN  zeron  OUTN               sky130_fd_pr__cap_mim_m3_1   w=19.85 l=19.85                                             $ 0.8 pF, GBW above 13 MHz

* Common-mode sense
XCSP  OUTP   cmgate             sky130_fd_pr__cap_mim_m3_1   w=5    l=5                                                  $ 53 fF
XCSN  OUTN   cmgate             sky130_fd_pr__cap_mim_m3_1   w=5    l=5                                                  $ 53 fF

* Common-mode refresh
* Each refresh capacitor takes VCM - IB in phase 2 and is laid across its sense
* capacitor in phase 1, so cmgate settles at IB when the output common mode is VCM.
XCRP  cmoutp cmgatep            sky130_fd_pr__cap_mim_m3_1   w=4.85 l=4.85                                               $ 50 fF, a quarter of cmgate per cycle
XCRN  cmoutn cmgaten            sky130_fd_pr__cap_mim_m3_1   w=4.85 l=4.85                                               $ 50 fF, a quarter of cmgate per cycle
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

.ends ota2
