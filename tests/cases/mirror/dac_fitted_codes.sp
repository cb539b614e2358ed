* Test stand-in for the fitted PMOS DAC mirror, ideal sources and resistors
* ----------------------------------------------------------------------
* dac_fitted_codes.sp       fitted DAC groups off their ratio
* ----------------------------------------------------------------------
* Each group gives its source current and 1.1 V over its resistor.
*
*   group   source     resistor   current     ratio
*   FIXED   96.25 uA   400k       99 uA       0.99
*   BIT0    12.5 uA    2.2meg     13 uA       1.04
*   BIT1    24 uA      1.1meg     25 uA       1
*   BIT2    46.5 uA    550k       48.5 uA     0.97
*   BIT3    98 uA      275k       102 uA      1.02
*   CG      157.5 uA   220k       162.5 uA    1

.subckt yanbal_pmirror_w4_l1_f2_r8_o16_2_4_8_16_26_d1_g2_3_4_5_ntap VDD REF FIXED BIT0 BIT1 BIT2 BIT3 CG GBIT0 GBIT1 GBIT2 GBIT3
RREF    VDD  REF    10k
IFIXED  VDD  FIXED  dc 96.25u
RFIXED  VDD  FIXED  400k
IBIT0   VDD  BIT0   dc 12.5u
RBIT0   VDD  BIT0   2.2meg
IBIT1   VDD  BIT1   dc 24u
RBIT1   VDD  BIT1   1.1meg
IBIT2   VDD  BIT2   dc 46.5u
RBIT2   VDD  BIT2   550k
IBIT3   VDD  BIT3   dc 98u
RBIT3   VDD  BIT3   275k
ICG     VDD  CG     dc 157.5u
RCG     VDD  CG     220k
.ends yanbal_pmirror_w4_l1_f2_r8_o16_2_4_8_16_26_d1_g2_3_4_5_ntap
