dropped line
* ----------------------------------------------------------------------
* dropped_line.sp           resistor line without a value
* ----------------------------------------------------------------------

V1      a  0  dc 1
R1      a  0

.options klu
.control
op
print v(a)
.endc
.end
