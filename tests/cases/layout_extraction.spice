* Excerpt of the flat extraction of integrator1 in Magic's own order

.subckt integrator1 VDD VSS INP INN VREFP VREFN VCMI VCM IB P1 P1B P2 P2B P1E
+ P1EB P2E P2EB V VB TEST TLVL RST_N OUTP OUTN
X0 S1Y P1 S1B VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 VSS XOTA_stagep XOTA_stagen VSS sky130_fd_pr__nfet_01v8 ad=0.0725 pd=0.79 as=0.0725 ps=0.79 w=0.5 l=2 M=13
X2 XOTA_cmoutn P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X3 VSS XOTA_stagen XOTA_stagep VSS sky130_fd_pr__nfet_01v8 ad=0.0725 pd=0.79 as=0.0725 ps=0.79 w=0.5 l=2 M=13
X4 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 l=3.8 w=3.8
X5 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 l=3.8 w=3.8
X6 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=3.8 w=3.8
X7 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 l=3.8 w=3.8
X8 TAN BPN sky130_fd_pr__cap_mim_m3_1 l=3.8 w=3.8
X58 VCM P2 XOTA_cmoutp VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X104 XOTA_cmoutn P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X160 XOTA_zerop XOTA_stagep VSS sky130_fd_pr__res_high_po_0p35 l=8
X161 VDD S1B S1 VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X167 XBSP_bot VDD sky130_fd_pr__diode_pw2nd_05v5 perim=30.0 area=50.0 rs_int=0
**devattr s=4648312,8644 d=4648312,8644
X239 XBSN_bot VDD sky130_fd_pr__diode_pw2nd_05v5 perim=30.0 area=50.0 rs_int=0
**devattr s=4648312,8644 d=4648312,8644
C0 XBSP_top XBSP_hold 0.01908f
C1 XBSP_casc INP 0.08577f
C2 S3B S1 6.05291f
C3 OUTN VDD 6.75315f
C4 TH S4Y 0.76534f
C5 XBSN_gate TAN 0.29106f
C6 XBSN_pgate INN 0.20616f
C7 P1 TLB 0
C1223 TBN VSS 7.0479f
C1224 S4B VSS 6.04579f
C1225 TAN VSS 16.3152f
C1226 S3B VSS 5.24142f
C1227 XBSP_top VSS 4.25433f
C1228 XBSP_bot VSS 2.80662f
C1229 XBSN_bot VSS 2.80226f
C1230 XBSN_top VSS 4.25433f
.ends

