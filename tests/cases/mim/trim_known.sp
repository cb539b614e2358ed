* Test stand-in for the MIM trim bank, ideal capacitors and resistors
* ----------------------------------------------------------------------
* trim_known.sp             trim groups with series and plate parasitics
* ----------------------------------------------------------------------
* Each group is a plate capacitor behind a series resistor on its top
* plate, with one capacitor from each plate to VSS. The mean unit is
* 10 fF, so BIT1 is 3 % high and BIT2 1.5 % low.
*
*   group   plates    series   top to VSS   bottom to VSS
*   BIT0    10 fF     100 ohm  1.5 fF       2.5 fF
*   BIT1    20.6 fF   50 ohm   3 fF         5 fF
*   BIT2    39.4 fF   25 ohm   6 fF         10 fF

.subckt yanbal_mim_w3_l3_g1x7_u1_2_4_ptap BIT0_TOP BIT0_BOTTOM BIT1_TOP BIT1_BOTTOM BIT2_TOP BIT2_BOTTOM VSS
R0      BIT0_TOP     plate0       100
C0      plate0       BIT0_BOTTOM  10f
CT0     BIT0_TOP     VSS          1.5f
CB0     BIT0_BOTTOM  VSS          2.5f
R1      BIT1_TOP     plate1       50
C1      plate1       BIT1_BOTTOM  20.6f
CT1     BIT1_TOP     VSS          3f
CB1     BIT1_BOTTOM  VSS          5f
R2      BIT2_TOP     plate2       25
C2      plate2       BIT2_BOTTOM  39.4f
CT2     BIT2_TOP     VSS          6f
CB2     BIT2_BOTTOM  VSS          10f
.ends yanbal_mim_w3_l3_g1x7_u1_2_4_ptap
