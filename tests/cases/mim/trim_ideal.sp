* Test stand-in for the MIM trim bank, ideal capacitors and resistors
* ----------------------------------------------------------------------
* trim_ideal.sp             trim groups of ideal capacitors only
* ----------------------------------------------------------------------
* No plate has a series resistor, so no group has a Q to print.

.subckt yanbal_mim_w3_l3_g1x7_u1_2_4_ptap BIT0_TOP BIT0_BOTTOM BIT1_TOP BIT1_BOTTOM BIT2_TOP BIT2_BOTTOM VSS
C0      BIT0_TOP     BIT0_BOTTOM  10f
CT0     BIT0_TOP     VSS          1.5f
CB0     BIT0_BOTTOM  VSS          2.5f
C1      BIT1_TOP     BIT1_BOTTOM  20f
C2      BIT2_TOP     BIT2_BOTTOM  40f
.ends yanbal_mim_w3_l3_g1x7_u1_2_4_ptap
