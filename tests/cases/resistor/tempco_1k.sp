* Test stand-in for yanbal_rhigh_l1_s1_p4_d1_ptap: 1 kohm at 27 C rising 1000 ppm/K
.subckt yanbal_rhigh_l1_s1_p4_d1_ptap A B VSS
R1 A B 1k tc1=1e-3
.ends yanbal_rhigh_l1_s1_p4_d1_ptap
