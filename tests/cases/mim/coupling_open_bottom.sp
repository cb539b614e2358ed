* Test stand-in for the MIM coupling array, ideal capacitors and resistors
* ----------------------------------------------------------------------
* coupling_open_bottom.sp   bottom plate cut from the top plate
* ----------------------------------------------------------------------
* Each plate sees only VSS, so the array holds no capacitance and the
* mean unit is 0 fF. The group error divides by it.

.subckt yanbal_mim_w10_l10_g4x5_u20_ptap C_TOP C_BOTTOM VSS
CT0     C_TOP        VSS          40f
CB0     C_BOTTOM     VSS          400f
.ends yanbal_mim_w10_l10_g4x5_u20_ptap
