* Test stand-in for the MIM trim bank, ideal capacitors and resistors
* ----------------------------------------------------------------------
* trim_past_limit.sp        BIT0 5.2 % high
* ----------------------------------------------------------------------
* The groups hold 70 fF in all, so the mean unit is 10 fF.
*
*   group   plates     error
*   BIT0    10.52 fF   +5.2 %
*   BIT1    19.88 fF   -0.6 %
*   BIT2    39.6 fF    -1 %

.subckt yanbal_mim_w3_l3_g1x7_u1_2_4_ptap BIT0_TOP BIT0_BOTTOM BIT1_TOP BIT1_BOTTOM BIT2_TOP BIT2_BOTTOM VSS
R0      BIT0_TOP     plate0       10
C0      plate0       BIT0_BOTTOM  10.52f
R1      BIT1_TOP     plate1       10
C1      plate1       BIT1_BOTTOM  19.88f
R2      BIT2_TOP     plate2       10
C2      plate2       BIT2_BOTTOM  39.6f
.ends yanbal_mim_w3_l3_g1x7_u1_2_4_ptap
