missing vector
* ----------------------------------------------------------------------
* missing_vector.sp         print of a vector never computed
* ----------------------------------------------------------------------

V1      a  0  dc 1
R1      a  0  1k

.options klu
.control
op
print gain_db
.endc
.end
