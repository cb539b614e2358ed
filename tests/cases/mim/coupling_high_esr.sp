* Test stand-in for the MIM coupling array, ideal capacitors and resistors
* ----------------------------------------------------------------------
* coupling_high_esr.sp      4 pF behind 2.6 ohm, ESR near 2.55 ohm
* ----------------------------------------------------------------------
* The 40 fF from the top plate to VSS lowers the ESR seen at the top
* plate to about 2.6 ohm x (4 / 4.04)^2.

.subckt yanbal_mim_w10_l10_g4x5_u20_ptap C_TOP C_BOTTOM VSS
R0      C_TOP        plate        2.6
C0      plate        C_BOTTOM     4p
CT0     C_TOP        VSS          40f
CB0     C_BOTTOM     VSS          400f
.ends yanbal_mim_w10_l10_g4x5_u20_ptap
