.subckt bias VDD VSS IBIAS VCMI IB1 IB2 IB3
R1 VDD VSS 1e6
.ends
