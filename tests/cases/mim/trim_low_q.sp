* Test stand-in for the MIM trim bank, ideal capacitors and resistors
* ----------------------------------------------------------------------
* trim_low_q.sp             BIT0 behind 150 ohm, Q near 48.6
* ----------------------------------------------------------------------
* BIT0 is 10 fF behind 150 ohm with 1 fF from its top plate to VSS.
* The other groups are ideal capacitors of their units.

.subckt yanbal_mim_w3_l3_g1x7_u1_2_4_ptap BIT0_TOP BIT0_BOTTOM BIT1_TOP BIT1_BOTTOM BIT2_TOP BIT2_BOTTOM VSS
R0      BIT0_TOP     plate0       150
C0      plate0       BIT0_BOTTOM  10f
CT0     BIT0_TOP     VSS          1f
C1      BIT1_TOP     BIT1_BOTTOM  20f
C2      BIT2_TOP     BIT2_BOTTOM  40f
.ends yanbal_mim_w3_l3_g1x7_u1_2_4_ptap
