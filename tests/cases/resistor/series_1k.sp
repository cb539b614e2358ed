* Test stand-in for yanbal_rhigh_l1_s1_p4_d1_ptap: 600 and 400 ohm in series
.subckt yanbal_rhigh_l1_s1_p4_d1_ptap A B VSS
R1 A mid 600
R2 mid B 400
.ends yanbal_rhigh_l1_s1_p4_d1_ptap
