* Test stand-in for yanbal_rhigh_l1_s1_p4_d1_ptap: A joined to nothing
.subckt yanbal_rhigh_l1_s1_p4_d1_ptap A B VSS
R1 B VSS 1k
.ends yanbal_rhigh_l1_s1_p4_d1_ptap
