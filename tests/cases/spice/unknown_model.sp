unknown model
* ----------------------------------------------------------------------
* unknown_model.sp          transistor naming a model the deck lacks
* ----------------------------------------------------------------------

V1      a  0  dc 1
R1      a  0  1k
Q1      a  b  0  nosuchmodel

.options klu
.control
op
print v(a)
.endc
.end
