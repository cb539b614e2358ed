failed measure
* ----------------------------------------------------------------------
* failed_meas.sp            crossing of a level never reached
* ----------------------------------------------------------------------

V1      a  0  pulse(0 1 1n 1n 1n 5n 10n)
R1      a  b  1k
C1      b  0  1p

.options klu
.control
tran 0.1n 20n
meas tran t_cross_s when v(b)=5 cross=1
.endc
.end
