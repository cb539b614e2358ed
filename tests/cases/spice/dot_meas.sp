measure card
* ----------------------------------------------------------------------
* dot_meas.sp               measure card that batch mode skips
* ----------------------------------------------------------------------

V1      a  0  pulse(0 1 1n 1n 1n 5n 10n)
R1      a  b  1k
C1      b  0  1p

.tran 0.1n 20n
.meas tran v_avg avg v(b) from=2n to=8n
.options klu
.end
