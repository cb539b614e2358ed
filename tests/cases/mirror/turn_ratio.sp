* Test stand-in for the turnaround mirror, ideal sources and resistors
* ----------------------------------------------------------------------
* turn_ratio.sp             turnaround output 2 % above its ratio
* ----------------------------------------------------------------------
* OUT sinks 51 uA at 0.7 V, 50 uA in IOUT and 1 uA in ROUT.

.subckt yanbal_nmirror_w2_l1_f2_r4_o4_d1 VSS REF OUT
RREF    REF  VSS  10k
IOUT    OUT  VSS  dc 50u
ROUT    OUT  VSS  700k
.ends yanbal_nmirror_w2_l1_f2_r4_o4_d1
