Iwami-Sigma op-amp loop stability
* ------------------------------------------------------------------------------
* stability.sp    Differential and common-mode loop gain of ota1 and ota2
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Fixtures
* ------------------------------------------------------------------------------

* The clock phases are held static for the AC runs: phase = 0 is phase 2
* (integration, CMFB refresh), phase = 1 is phase 1 (sampling, CMFB share).
*
* The differential loop is broken at the op-amp gates, with 1 TH from each
* summing node and 1 uF from the test source. The gate capacitance of the input
* pair then no longer loads the summing node, which raises the feedback factor
* and keeps the margin on the safe side.
*
* The CMFB keeps no DC path to cmgate, so a DC servo through 1 TH sets the
* operating point that the refresh charge reaches in operation. The common-mode
* loop is measured at cmgate, driven from a test source through 100 pF. With Yf
* the admittance that the source sees there with the outputs free, and Ys the
* same with the outputs shorted to ground for AC, the loop gain is Yf / Ys - 1.

.subckt loop_ota1 phase=0 csample=0.5p rload=300 cload=1a cshort=1a
* Supply, bias and static clocks
VSUP  sup     0       {vdd}
RSUP  sup     supply  1
IIB   ibsink  0       2.5u
RIB   IB      ibsink  10k
VVCM  vcmsrc  0       {vdd/2}
RVCM  vcmsrc  VCM     1k
VP1   p1src   0       {phase*vdd}
VP1B  p1bsrc  0       {vdd - phase*vdd}
VP2   p2src   0       {vdd - phase*vdd}
VP2B  p2bsrc  0       {phase*vdd}
RP1   p1src   P1      1k
RP1B  p1bsrc  P1B     1k
RP2   p2src   P2      1k
RP2B  p2bsrc  P2B     1k
XDUT  supply 0 gatep gaten OUTP OUTN VCM IB P1 P1B P2 P2B ota1

* Integrator network and loads
CINTP sumn    OUTP    2p
CINTN sump    OUTN    2p
CSP   sump    0       {csample}
CSN   sumn    0       {csample}
CWP   OUTP    0       50f
CWN   OUTN    0       50f
RLP   OUTP    loadp   {rload}
RLN   OUTN    loadn   {rload}
CLP   loadp   0       {cload}
CLN   loadn   0       {cload}
CXP   OUTP    0       {cshort}
CXN   OUTN    0       {cshort}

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

* Common-mode servo and test source
BCM   servo   0       V = max(0, min({vdd}, v(IB) + 20*((v(OUTP) + v(OUTN))/2 - v(VCM))))
LCM   servo   xdut.cmgate 1T
CJC   xdut.cmgate injc 100p
VJC   injc    0       DC 0 AC 1
.ends loop_ota1

* Same fixture with the second integrator's network
.subckt loop_ota2 phase=0 csample=0.375p cshort=1a
* Supply, bias and static clocks
VSUP  sup     0       {vdd}
RSUP  sup     supply  1
IIB   ibsink  0       2.5u
RIB   IB      ibsink  10k
VVCM  vcmsrc  0       {vdd/2}
RVCM  vcmsrc  VCM     1k
VP1   p1src   0       {phase*vdd}
VP1B  p1bsrc  0       {vdd - phase*vdd}
VP2   p2src   0       {vdd - phase*vdd}
VP2B  p2bsrc  0       {phase*vdd}
RP1   p1src   P1      1k
RP1B  p1bsrc  P1B     1k
RP2   p2src   P2      1k
RP2B  p2bsrc  P2B     1k
XDUT  supply 0 gatep gaten OUTP OUTN VCM IB P1 P1B P2 P2B ota2

* Integrator network and loads
CINTP sumn    OUTP    0.5p
CINTN sump    OUTN    0.5p
CSP   sump    0       {csample}
CSN   sumn    0       {csample}
CWP   OUTP    0       50f
CWN   OUTN    0       50f
CCP   OUTP    0       35f $ comparator input pair
CCN   OUTN    0       35f
CXP   OUTP    0       {cshort}
CXN   OUTN    0       {cshort}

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

* Common-mode servo and test source
BCM   servo   0       V = max(0, min({vdd}, v(IB) + 20*((v(OUTP) + v(OUTN))/2 - v(VCM))))
LCM   servo   xdut.cmgate 1T
CJC   xdut.cmgate injc 100p
VJC   injc    0       DC 0 AC 1
.ends loop_ota2

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------

* Phase 2 integrates Cs1 into Cint1. Phase 1 holds with Cs1 open and drives the
* second integrator's sampling capacitors through its 300 ohm switch.
X1I  loop_ota1 phase=0 csample=0.5p rload=300 cload=1a
X1H  loop_ota1 phase=1 csample=1a   rload=300 cload=0.25p
X1IS loop_ota1 phase=0 csample=0.5p rload=300 cload=1a    cshort=1
X1HS loop_ota1 phase=1 csample=1a   rload=300 cload=0.25p cshort=1

* Phase 2 integrates Cs2a and Cs2b into Cint2. Phase 1 holds on Cint2 alone.
X2I  loop_ota2 phase=0 csample=0.375p
X2H  loop_ota2 phase=1 csample=1a
X2IS loop_ota2 phase=0 csample=0.375p cshort=1
X2HS loop_ota2 phase=1 csample=1a     cshort=1

.nodeset v(x1i.ib)={vdd-0.9} v(x1h.ib)={vdd-0.9} v(x1is.ib)={vdd-0.9} v(x1hs.ib)={vdd-0.9}
.nodeset v(x2i.ib)={vdd-0.9} v(x2h.ib)={vdd-0.9} v(x2is.ib)={vdd-0.9} v(x2hs.ib)={vdd-0.9}


.control
op

* Operating point check: summing nodes at 0.6 V, output common mode at VCM
foreach case 1i 1h 1is 1hs 2i 2h 2is 2hs
  let outcm = (v(x{$case}.outp) + v(x{$case}.outn))/2 - v(x{$case}.vcm)
  let incm = (v(x{$case}.gatep) + v(x{$case}.gaten))/2 - 0.6
  let valid{$case} = 0
  if abs(outcm) < 0.01 & abs(incm) < 0.01
    let valid{$case} = 1
  end
end

ac dec 50 10 1g

* Differential loops
foreach case 1i 1h 2i 2h
  let valid = op1.valid{$case}
  let loop = -(v(x{$case}.sump) - v(x{$case}.sumn))/(v(x{$case}.gatep) - v(x{$case}.gaten))
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  let cross_hz = -1
  let phase_at = -1e9
  meas ac cross_hz when loopdb=0 fall=last
  if cross_hz > 0 & valid > 0
    meas ac phase_at find loopph at=cross_hz
    let margin = 180 + phase_at - 360*floor((loopph[0] + 180)/360)
    let ugf = cross_hz/1e6
    echo "ota$case"
    echo "pm_deg = $&margin"
    echo "ugf_mhz = $&ugf"
  end
end

* Common-mode loops, worse of the two phases
foreach opamp 1 2
  let cm_margin = 1e9
  let cm_ugf = -1
  foreach phase i h
    let valid = op1.valid{$opamp}{$phase}
    let valid_short = op1.valid{$opamp}{$phase}s
    let free = i(v.x{$opamp}{$phase}.vjc)/v(x{$opamp}{$phase}.xdut.cmgate)
    let shorted = i(v.x{$opamp}{$phase}s.vjc)/v(x{$opamp}{$phase}s.xdut.cmgate)
    let loop = free/shorted - 1
    let loopdb = db(loop)
    let loopph = 180/pi*cph(loop)
    let cross_hz = -1
    let phase_at = -1e9
    meas ac cross_hz when loopdb=0 fall=last
    if cross_hz > 0 & valid > 0 & valid_short > 0
      meas ac phase_at find loopph at=cross_hz
      let margin = 180 + phase_at - 360*floor((loopph[0] + 180)/360)
      if margin < cm_margin
        let cm_margin = margin
        let cm_ugf = cross_hz/1e6
      end
    else
      let cm_ugf = -1
      let cm_margin = 1e9
      break
    end
  end
  if cm_ugf > 0
    echo "ota$opamp common mode"
    echo "cm_pm_deg = $&cm_margin"
    echo "ugf_mhz = $&cm_ugf"
  end
end
.endc

.end
