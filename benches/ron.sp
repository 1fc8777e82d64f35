* probe
XB VDD 0 IB VC I1 I2 I3 bias
VDD VDD 0 {vdd}
.control
op
print v(VDD)
.endc
.end
