* Test stand-in for the MIM trim bank, ideal capacitors and resistors
* ----------------------------------------------------------------------
* trim_worse_late.sp        BIT0 1 % low, BIT1 4 % high
* ----------------------------------------------------------------------
* The groups hold 70 fF in all, so the mean unit is 10 fF.
*
*   group   plates    error
*   BIT0    9.9 fF    -1 %
*   BIT1    20.8 fF   +4 %
*   BIT2    39.3 fF   -1.75 %

.subckt yanbal_mim_w3_l3_g1x7_u1_2_4_ptap BIT0_TOP BIT0_BOTTOM BIT1_TOP BIT1_BOTTOM BIT2_TOP BIT2_BOTTOM VSS
R0      BIT0_TOP     plate0       10
C0      plate0       BIT0_BOTTOM  9.9f
R1      BIT1_TOP     plate1       10
C1      plate1       BIT1_BOTTOM  20.8f
R2      BIT2_TOP     plate2       10
C2      plate2       BIT2_BOTTOM  39.3f
.ends yanbal_mim_w3_l3_g1x7_u1_2_4_ptap
