* Test stand-in for the wide PMOS DAC mirror, ideal sources and resistors
* ----------------------------------------------------------------------
* dac_open_reference.sp     reference pin open, every copy at zero
* ----------------------------------------------------------------------
* REF joins nothing, so no reference current flows and each group
* copies none. The code ratios become 0 / 0 and rout 1 / 0.

.subckt yanbal_pmirror_w4_l1_f2_r8_o10_4_8_16_32_26_d1_g2_3_4_5_ntap VDD REF FIXED BIT0 BIT1 BIT2 BIT3 CG GBIT0 GBIT1 GBIT2 GBIT3
IFIXED  VDD  FIXED  dc 0u
IBIT0   VDD  BIT0   dc 0
IBIT1   VDD  BIT1   dc 0
IBIT2   VDD  BIT2   dc 0
IBIT3   VDD  BIT3   dc 0
ICG     VDD  CG     dc 0u
.ends yanbal_pmirror_w4_l1_f2_r8_o10_4_8_16_32_26_d1_g2_3_4_5_ntap
