* Test stand-in for the MIM coupling array, ideal capacitors and resistors
* ----------------------------------------------------------------------
* coupling_known.sp         4 pF behind 1.5 ohm with plate parasitics
* ----------------------------------------------------------------------
* The plates hold 4 pF behind 1.5 ohm on the top plate. The top plate
* has 40 fF to VSS and the bottom plate 400 fF.

.subckt yanbal_mim_w10_l10_g4x5_u20_ptap C_TOP C_BOTTOM VSS
R0      C_TOP        plate        1.5
C0      plate        C_BOTTOM     4p
CT0     C_TOP        VSS          40f
CB0     C_BOTTOM     VSS          400f
.ends yanbal_mim_w10_l10_g4x5_u20_ptap
