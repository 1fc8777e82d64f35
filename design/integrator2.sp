* ------------------------------------------------------------------------------
* integrator2.sp    Second integrator with split sampling capacitors
* ------------------------------------------------------------------------------

.subckt integrator2 VDD VSS INP INN VREFP VREFN VCMI VCM IB P1 P1B P2 P2B P1E P1EB P2E P2EB
+ V VB RST_N OUTP OUTN

* ------------------------------------------------------------------------------
* Op-amp and integrating capacitors
* ------------------------------------------------------------------------------

XOTA VDD VSS SUMN SUMP OUTP OUTN VCM IB P1 P1B P2 P2B ota2

* Cint2, 16 units a side
XCIP1   SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP2   SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP3   SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP4   SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP5   SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP6   SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP7   SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP8   SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP9   SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP10  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP11  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP12  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP13  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP14  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP15  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP16  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN1   SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN2   SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN3   SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN4   SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN5   SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN6   SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN7   SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN8   SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN9   SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN10  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN11  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN12  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN13  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN14  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN15  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN16  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8

* ------------------------------------------------------------------------------
* Sampling of y1 (Cs2a) and of the references (Cs2b)
* ------------------------------------------------------------------------------

XBSP VDD VSS P1 INP AHP ALP bootstrap_switch
XBSN VDD VSS P1 INN AHN ALN bootstrap_switch

* Cs2a halves of 4 units, taken to VREFP (AH) and VREFN (AL) in phase 2
XCAHP1   AHP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCAHP2   AHP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCAHP3   AHP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCAHP4   AHP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCALP1   ALP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCALP2   ALP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCALP3   ALP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCALP4   ALP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCAHN1   AHN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCAHN2   AHN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCAHN3   AHN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCAHN4   AHN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCALN1   ALN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCALN2   ALN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCALN3   ALN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCALN4   ALN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8

* Cs2b halves of 2 units, at VREFP (BH) and VREFN (BL) in phase 1
XCBHP1   BHP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCBHP2   BHP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCBLP1   BLP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCBLP2   BLP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCBHN1   BHN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCBHN2   BHN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCBLN1   BLN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCBLN2   BLN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8

* Bottom-plate switches
XMBVP     BPP P1E VCMI VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6               $ far stronger than the top switch (R1)
XMBSP     BPP P2E SUMP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMBVN     BPN P1E VCMI VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMBSN     BPN P2E SUMN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* ------------------------------------------------------------------------------
* Reference switches
* ------------------------------------------------------------------------------

* Cs2a halves in phase 2
XMAHP     AHP P2B VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ Ron*C near 0.1 ns
XMALP     ALP P2 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAHN     AHN P2B VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMALN     ALN P2 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cs2b halves: side P takes VREFP when V, side N when VB
XMBHPP    BHP QAB VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ half of Cs2b, 62 fF
XMBHNP    BHP B VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBLPP    BLP AB VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBLNP    BLP QB VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBHPN    BHN QBB VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBHNN    BHN A VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBLPN    BLN BB VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBLNN    BLN QA VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Reference select logic
* ------------------------------------------------------------------------------

* A = P2.V, B = P2.VB, QA = P1 + A, QB = P1 + B, each with its inverse (suffix B)
XMA1      AB P2 AX VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ NAND2, series pair
XMA2      AX V VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA3      AB P2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMA4      AB V VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMA5      A AB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42              $ minimum inverter
XMA6      A AB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMA7      QAB P2 QAX VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ AOI21, series pair
XMA8      QAX V VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA9      QAB P1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA10     QAY P1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ two-high PMOS stack
XMA11     QAB P2 QAY VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA12     QAB V QAY VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA13     QA QAB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMA14     QA QAB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

XMB1      BB P2 BX VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2      BX VB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3      BB P2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB4      BB VB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB5      B BB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB6      B BB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB7      QBB P2 QBX VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB8      QBX VB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB9      QBB P1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB10     QBY P1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB11     QBB P2 QBY VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB12     QBB VB QBY VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB13     QB QBB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB14     QB QBB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Output clamp
* ------------------------------------------------------------------------------

XCLAMP    OUTP OUTN VSS output_clamp

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------

XMRS1     RST RST_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRS2     RST RST_N VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMRS3     OUTP RST OUTN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ shorts y2, far below the op-amp output impedance
XMRS4     OUTP RST_N OUTN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The summing nodes are held at VCMI, so their common mode starts right
* when RST_N rises instead of converging over tens of cycles.
XMRS5     SUMP RST VCMI VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ low Vt, holds the node with 0.9 V of drive at ss_cold
XMRS6     SUMN RST VCMI VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

CWSP SUMP VSS 20f
CWSN SUMN VSS 20f
CWBP BPP VSS 15f
CWBN BPN VSS 15f
CWOP OUTP VSS 30f
CWON OUTN VSS 30f

.ends integrator2
