* Test stand-in for the turnaround mirror, ideal sources and resistors
* ----------------------------------------------------------------------
* turn_past_limit.sp        turnaround output 3.1 % below its ratio
* ----------------------------------------------------------------------
* OUT sinks 48.45 uA at 0.7 V, 47.45 uA in IOUT and 1 uA in ROUT.

.subckt yanbal_nmirror_w2_l1_f2_r4_o4_d1 VSS REF OUT
RREF    REF  VSS  10k
IOUT    OUT  VSS  dc 47.45u
ROUT    OUT  VSS  700k
.ends yanbal_nmirror_w2_l1_f2_r4_o4_d1
