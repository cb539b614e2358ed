* Test stand-in for the MIM trim bank, ideal capacitors and resistors
* ----------------------------------------------------------------------
* trim_open_bit0.sp         BIT0 plates join nothing
* ----------------------------------------------------------------------
* The top plate of BIT0 draws no current, so the impedance taken for
* its ESR is 1 / 0.

.subckt yanbal_mim_w3_l3_g1x7_u1_2_4_ptap BIT0_TOP BIT0_BOTTOM BIT1_TOP BIT1_BOTTOM BIT2_TOP BIT2_BOTTOM VSS
C1      BIT1_TOP     BIT1_BOTTOM  20f
C2      BIT2_TOP     BIT2_BOTTOM  40f
.ends yanbal_mim_w3_l3_g1x7_u1_2_4_ptap
