* First op-amp noise and loop gain in its integrating network, for the model
* ------------------------------------------------------------------------------
* opamp_noise.sp    Input noise and unity-gain frequency of ota1
* ------------------------------------------------------------------------------

.include benches/opamp_fixture.inc

X1 fixture_ota1
.nodeset v(x1.ib)={vdd-0.9}
.options rshunt=1e12

* one sampling-capacitor unit of the netlist, driven to read its value
*@UNIT
VCU   CU 0 DC 0 AC 1

.control
op
ac dec 20 1k 1g
let gain = mag(v(x1.outp) - v(x1.outn))
let unit = mag(i(vcu))/(2*pi*frequency)
meas ac gain_low find gain at=1e3
meas ac unit_f find unit at=1e6
* beta of the fixture's network, Cint/(Cint + Csample)
let loop = gain*0.8
meas ac unity_hz when loop=1 fall=1
print gain_low unit_f unity_hz
noise v(x1.outp, x1.outn) v.x1.vjp dec 20 1k 1g
setplot noise1
* point 60 of 20 a decade from 1 kHz is 1 MHz, in the white part
let white_hz = frequency[60]
let white_v = inoise_spectrum[60]
print white_hz white_v
.endc

.end
