* Test stand-in for the wide PMOS DAC mirror, ideal sources and resistors
* ----------------------------------------------------------------------
* dac_worse_late.sp         BIT1 2 % low, BIT3 5 % high
* ----------------------------------------------------------------------
* Each group gives its source current and 1 uA through 1.1meg.
*
*   group   current     ratio
*   FIXED   62.5 uA     1
*   BIT0    25 uA       1
*   BIT1    49 uA       0.98
*   BIT2    100 uA      1
*   BIT3    210 uA      1.05
*   CG      162.5 uA    1

.subckt yanbal_pmirror_w4_l1_f2_r8_o10_4_8_16_32_26_d1_g2_3_4_5_ntap VDD REF FIXED BIT0 BIT1 BIT2 BIT3 CG GBIT0 GBIT1 GBIT2 GBIT3
RREF    VDD  REF    10k
IFIXED  VDD  FIXED  dc 61.3888889u
RFIXED  VDD  FIXED  990k
IBIT0   VDD  BIT0   dc 24u
RBIT0   VDD  BIT0   1.1meg
IBIT1   VDD  BIT1   dc 48u
RBIT1   VDD  BIT1   1.1meg
IBIT2   VDD  BIT2   dc 99u
RBIT2   VDD  BIT2   1.1meg
IBIT3   VDD  BIT3   dc 209u
RBIT3   VDD  BIT3   1.1meg
ICG     VDD  CG     dc 161.757143u
RCG     VDD  CG     1.48076923meg
.ends yanbal_pmirror_w4_l1_f2_r8_o10_4_8_16_32_26_d1_g2_3_4_5_ntap
