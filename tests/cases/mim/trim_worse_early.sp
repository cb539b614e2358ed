* Test stand-in for the MIM trim bank, ideal capacitors and resistors
* ----------------------------------------------------------------------
* trim_worse_early.sp       BIT0 4 % high, BIT1 1 % low
* ----------------------------------------------------------------------
* The groups hold 70 fF in all, so the mean unit is 10 fF.
*
*   group   plates    error
*   BIT0    10.4 fF   +4 %
*   BIT1    19.8 fF   -1 %
*   BIT2    39.8 fF   -0.5 %

.subckt yanbal_mim_w3_l3_g1x7_u1_2_4_ptap BIT0_TOP BIT0_BOTTOM BIT1_TOP BIT1_BOTTOM BIT2_TOP BIT2_BOTTOM VSS
R0      BIT0_TOP     plate0       10
C0      plate0       BIT0_BOTTOM  10.4f
R1      BIT1_TOP     plate1       10
C1      plate1       BIT1_BOTTOM  19.8f
R2      BIT2_TOP     plate2       10
C2      plate2       BIT2_BOTTOM  39.8f
.ends yanbal_mim_w3_l3_g1x7_u1_2_4_ptap
