Iwami-Sigma first op-amp open-loop gain
* ------------------------------------------------------------------------------
* ota1_gain.sp    DC gain of ota1 in its integrating network
* ------------------------------------------------------------------------------

* The fixture is that of ota1 in opamp_op.sp. It reads no device by name, so
* it runs on the extracted netlist, whose transistors are renumbered.

* ------------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------------

.subckt fixture_ota1 cint=2p csample=0.5p cload=50f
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

* DC feedback and loop break
VSHP  OUTP    dcn     {vdd/2 - 0.6}
VSHN  OUTN    dcp     {vdd/2 - 0.6}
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

* ------------------------------------------------------------------------------
* Case
* ------------------------------------------------------------------------------

X1 fixture_ota1

.nodeset v(x1.ib)={vdd-0.9}

.control
op
let supply_ua = -1e6*i(v.x1.vsup)
let outcm = (v(x1.outp) + v(x1.outn))/2 - v(x1.vcm)
let incm = (v(x1.gatep) + v(x1.gaten))/2 - 0.6
let valid = 0
if abs(outcm) < 0.01 & abs(incm) < 0.01
  let valid = 1
  echo "supply_ua = $&supply_ua"
end

* Open-loop gain, printed only at a settled operating point
ac lin 1 10 10
let a0_db = db((v(x1.outp) - v(x1.outn))/(v(x1.gatep) - v(x1.gaten)))
let settled = op1.valid
if settled > 0
  echo "a0_db = $&a0_db"
end
.endc

.end
