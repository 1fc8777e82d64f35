* ------------------------------------------------------------------------------
* integrator1.sp    First integrator with input sampling and test levels
* ------------------------------------------------------------------------------

.subckt integrator1 VDD VSS INP INN VREFP VREFN VCMI VCM IB P1 P1B P2 P2B P1E P1EB P2E P2EB
+ V VB TEST TLVL RST_N OUTP OUTN

* ------------------------------------------------------------------------------
* Op-amp and integrating capacitors
* ------------------------------------------------------------------------------

XOTA VDD VSS SUMN SUMP OUTP OUTN VCM IB P1 P1B P2 P2B ota1

* Cint1, 64 units a side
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
XCIP17  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP18  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP19  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP20  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP21  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP22  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP23  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP24  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP25  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP26  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP27  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP28  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP29  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP30  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP31  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP32  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP33  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP34  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP35  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP36  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP37  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP38  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP39  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP40  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP41  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP42  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP43  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP44  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP45  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP46  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP47  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP48  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP49  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP50  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP51  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP52  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP53  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP54  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP55  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP56  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP57  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP58  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP59  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP60  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP61  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP62  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP63  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIP64  SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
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
XCIN17  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN18  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN19  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN20  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN21  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN22  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN23  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN24  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN25  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN26  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN27  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN28  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN29  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN30  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN31  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN32  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN33  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN34  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN35  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN36  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN37  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN38  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN39  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN40  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN41  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN42  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN43  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN44  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN45  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN46  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN47  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN48  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN49  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN50  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN51  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN52  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN53  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN54  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN55  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN56  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN57  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN58  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN59  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN60  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN61  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN62  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN63  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCIN64  SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8

* ------------------------------------------------------------------------------
* Input sampling
* ------------------------------------------------------------------------------

* Bootstrapped input switches, held off in test mode
XBSP VDD VSS CKIN INP TAP TBP bootstrap_switch
XBSN VDD VSS CKIN INN TAN TBN bootstrap_switch
XMCK1     CKIN P1B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ NOR(P1B, TEST), drives both gate drivers
XMCK2     CKIN TEST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCK3     CKX TEST VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCK4     CKIN P1B CKX VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cs1 as groups of 11 (A) and 5 (B) units a side
XCSAP1   TAP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSAP2   TAP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSAP3   TAP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSAP4   TAP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSAP5   TAP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSAP6   TAP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSAP7   TAP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSAP8   TAP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSAP9   TAP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSAP10  TAP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSAP11  TAP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSBP1   TBP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSBP2   TBP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSBP3   TBP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSBP4   TBP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSBP5   TBP BPP sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSAN1   TAN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSAN2   TAN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSAN3   TAN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSAN4   TAN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSAN5   TAN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSAN6   TAN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSAN7   TAN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSAN8   TAN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSAN9   TAN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSAN10  TAN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSAN11  TAN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSBN1   TBN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSBN2   TBN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSBN3   TBN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSBN4   TBN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8
XCSBN5   TBN BPN sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8

* Bottom-plate switches
XMBVP     BPP P1E VCMI VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6                $ far stronger than the top switch (R1)
XMBSP     BPP P2E SUMP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6                $ Ron*Cs well under 1 ns
XMBVN     BPN P1E VCMI VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMBSN     BPN P2E SUMN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* ------------------------------------------------------------------------------
* Reference switches
* ------------------------------------------------------------------------------

* Group A of side P and group B of side N take VREFP when S1/S4 and VREFN when S3/S2
XMRPAP    TAP S1B VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6              $ Ron near 400 ohm at 1.3 V drive
XMRNAP    TAP S3 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ Ron near 300 ohm
XMRPBP    TBP S2B VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ 5/11 of group A
XMRNBP    TBP S4 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRPAN    TAN S3B VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMRNAN    TAN S1 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRPBN    TBN S4B VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRNBN    TBN S2 VREFN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Reference select logic
* ------------------------------------------------------------------------------

* S1 = P2.V + P1.TH    S2 = P2.V + P1.TL    S3 = P2.VB + P1.TL    S4 = P2.VB + P1.TH
* with TH = TEST.TLVL and TL = TEST.TLVLB made by static gates. The clocked
* device sits next to the output in every stack, so no stack node floats low
* when a clock edge couples into it.
XMLV1     TLVLB TLVL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42        $ minimum inverter
XMLV2     TLVLB TLVL VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMTH1     THB TEST THX VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26          $ static NAND2
XMTH2     THX TLVL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMTH3     THB TEST VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMTH4     THB TLVL VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMTH5     TH THB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMTH6     TH THB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMTL1     TLB TEST TLX VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMTL2     TLX TLVLB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMTL3     TLB TEST VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMTL4     TLB TLVLB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMTL5     TL TLB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMTL6     TL TLB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* S1B = AOI22(P2, V; P1, TH), S1 its inverse
XMS11     S1B P2 S1X1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ series pair, twice minimum
XMS12     S1X1 V VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS13     S1B P1 S1X2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS14     S1X2 TH VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS15     S1Y P2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ two-high PMOS stack
XMS16     S1Y V VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS17     S1B P1 S1Y VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS18     S1B TH S1Y VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS19     S1 S1B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ drives the NMOS reference switches
XMS110    S1 S1B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* S2B = AOI22(P2, V; P1, TL), S2 its inverse
XMS21     S2B P2 S2X1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS22     S2X1 V VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS23     S2B P1 S2X2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS24     S2X2 TL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS25     S2Y P2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS26     S2Y V VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS27     S2B P1 S2Y VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS28     S2B TL S2Y VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS29     S2 S2B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS210    S2 S2B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* S3B = AOI22(P2, VB; P1, TL), S3 its inverse
XMS31     S3B P2 S3X1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS32     S3X1 VB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS33     S3B P1 S3X2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS34     S3X2 TL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS35     S3Y P2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS36     S3Y VB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS37     S3B P1 S3Y VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS38     S3B TL S3Y VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS39     S3 S3B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS310    S3 S3B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* S4B = AOI22(P2, VB; P1, TH), S4 its inverse
XMS41     S4B P2 S4X1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS42     S4X1 VB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS43     S4B P1 S4X2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS44     S4X2 TH VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS45     S4Y P2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS46     S4Y VB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS47     S4B P1 S4Y VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS48     S4B TH S4Y VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS49     S4 S4B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS410    S4 S4B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* A TH or TL edge couples into the select outputs through the overlap of its
* devices and lifts a high output above VDD. A MOS capacitor on each output
* divides the kick.
XCS1      VSS S1B VSS VSS sky130_fd_pr__nfet_01v8 L=1.2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ about 20 fF when high
XCS2      VSS S2B VSS VSS sky130_fd_pr__nfet_01v8 L=1.2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCS3      VSS S3B VSS VSS sky130_fd_pr__nfet_01v8 L=1.2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCS4      VSS S4B VSS VSS sky130_fd_pr__nfet_01v8 L=1.2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Output clamp
* ------------------------------------------------------------------------------

* The devices of output_clamp, drawn in this cell's own device rows
XMCL1     OUTP OUTP CLP VSS sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58              $ 10 uA at 1.5 V, ff_hot
XMCL2     CLP CLP OUTN VSS sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMCL3     OUTN OUTN CLN VSS sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMCL4     CLN CLN OUTP VSS sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------

XMRS1     RST RST_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ holds the long RST line against clock coupling
XMRS2     RST RST_N VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRS3     OUTP RST OUTN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ shorts y1, far below the op-amp output impedance
XMRS4     OUTP RST_N OUTN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The summing nodes are held at VCMI, so their common mode starts right
* when RST_N rises instead of converging over tens of cycles.
XMRS5     SUMP RST VCMI VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ low Vt, holds the node with 0.9 V of drive at ss_cold
XMRS6     SUMN RST VCMI VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends integrator1
