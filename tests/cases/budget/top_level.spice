* ----------------------------------------------------------------------
* top_level.spice           block of three instances for pin counts
* ----------------------------------------------------------------------
.subckt inner A B
R1 A B 1k
.ends inner

.subckt lna VDD VSS IN OUTP
X1 IN OUTP inner

X2 VDD VSS inner
X3 VDD IN inner
R9 OUTP VSS 1k
.ends lna
