missing include
* ----------------------------------------------------------------------
* missing_include.sp        include of a file that is absent
* ----------------------------------------------------------------------

.include nosuchfile.spice

V1      a  0  dc 1
R1      a  0  1k

.options klu
.control
op
print v(a)
.endc
.end
