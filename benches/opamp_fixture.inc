* ------------------------------------------------------------------------------
* opamp_fixture.inc    Op-amps in their integrating networks, loop broken
* ------------------------------------------------------------------------------

* Each op-amp sits in its integrating network with the clocks held in phase 2.
* DC feedback through 1 TH sets the summing nodes to 0.6 V, and a DC servo
* through 1 TH on cmgate stands in for the refresh charge, which sets the output
* common mode to VCM in operation. The open-loop gain is taken at 10 Hz, with the
* loop broken at the op-amp gates and driven through 1 uF. With the DC loop
* closed, the gates sit one input offset apart. vpk shifts the two DC
* feedback sources apart, which holds the outputs vpk apart about VCM, where
* the output clamp of the integrator conducts.

.subckt fixture_ota1 cint=2p csample=0.5p cload=50f vpk=0
* Supply, bias and static clocks
VSUP  sup     0       {vdd}
RSUP  sup     supply  1
IIB   ibsink  0       2.5u
RIB   IB      ibsink  10k
VVCM  vcmsrc  0       {vdd/2}
RVCM  vcmsrc  VCM     1k
VP1   p1src   0       0
VP1B  p1bsrc  0       {vdd}
VP2   p2src   0       {vdd}
VP2B  p2bsrc  0       0
RP1   p1src   P1      1k
RP1B  p1bsrc  P1B     1k
RP2   p2src   P2      1k
RP2B  p2bsrc  P2B     1k
XDUT  supply 0 gatep gaten OUTP OUTN VCM IB P1 P1B P2 P2B ota1

* Integrator network and loads
CINTP sumn    OUTP    {cint}
CINTN sump    OUTN    {cint}
CSP   sump    0       {csample}
CSN   sumn    0       {csample}
CLP   OUTP    0       {cload}
CLN   OUTN    0       {cload}
XCLAMP OUTP   OUTN    0       output_clamp

* DC feedback and loop break
VSHP  OUTP    dcn     {vdd/2 - 0.6 + vpk/2}
VSHN  OUTN    dcp     {vdd/2 - 0.6 - vpk/2}
LDCP  dcp     sump    1T
LDCN  dcn     sumn    1T
LBKP  sump    gatep   1T
LBKN  sumn    gaten   1T
CJP   gatep   injp    1u
CJN   gaten   injn    1u
VJP   injp    0       DC 0 AC 0.5
VJN   injn    0       DC 0 AC -0.5

* Common-mode servo
BCM   servo   0       V = max(0, min({vdd}, v(IB) + 20*((v(OUTP) + v(OUTN))/2 - v(VCM))))
LCM   servo   xdut.cmgate 1T
.ends fixture_ota1

* Same fixture with the second integrator's network
.subckt fixture_ota2 cint=0.5p csample=0.375p cload=60f vpk=0
* Supply, bias and static clocks
VSUP  sup     0       {vdd}
RSUP  sup     supply  1
IIB   ibsink  0       2.5u
RIB   IB      ibsink  10k
VVCM  vcmsrc  0       {vdd/2}
RVCM  vcmsrc  VCM     1k
VP1   p1src   0       0
VP1B  p1bsrc  0       {vdd}
VP2   p2src   0       {vdd}
VP2B  p2bsrc  0       0
RP1   p1src   P1      1k
RP1B  p1bsrc  P1B     1k
RP2   p2src   P2      1k
RP2B  p2bsrc  P2B     1k
XDUT  supply 0 gatep gaten OUTP OUTN VCM IB P1 P1B P2 P2B ota2

* Integrator network and loads
CINTP sumn    OUTP    {cint}
CINTN sump    OUTN    {cint}
CSP   sump    0       {csample}
CSN   sumn    0       {csample}
CLP   OUTP    0       {cload}
CLN   OUTN    0       {cload}
XCLAMP OUTP   OUTN    0       output_clamp

* DC feedback and loop break
VSHP  OUTP    dcn     {vdd/2 - 0.6 + vpk/2}
VSHN  OUTN    dcp     {vdd/2 - 0.6 - vpk/2}
LDCP  dcp     sump    1T
LDCN  dcn     sumn    1T
LBKP  sump    gatep   1T
LBKN  sumn    gaten   1T
CJP   gatep   injp    1u
CJN   gaten   injn    1u
VJP   injp    0       DC 0 AC 0.5
VJN   injn    0       DC 0 AC -0.5

* Common-mode servo
BCM   servo   0       V = max(0, min({vdd}, v(IB) + 20*((v(OUTP) + v(OUTN))/2 - v(VCM))))
LCM   servo   xdut.cmgate 1T
.ends fixture_ota2
