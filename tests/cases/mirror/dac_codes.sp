* Test stand-in for the wide PMOS DAC mirror, ideal sources and resistors
* ----------------------------------------------------------------------
* dac_codes.sp              DAC groups off their ratio, distinct resistors
* ----------------------------------------------------------------------
* Each group gives its source current and 1.1 V over its resistor.
*
*   group   source     resistor   current     ratio
*   FIXED   59.0278 uA 495k       61.25 uA    0.98
*   BIT0    25.5 uA    2.2meg     26 uA       1.04
*   BIT1    49 uA      1.1meg     50 uA       1
*   BIT2    94.5 uA    440k       97 uA       0.97
*   BIT3    199 uA     220k       204 uA      1.02
*   CG      158.321 uA 148.077k   165.75 uA   1.02

.subckt yanbal_pmirror_w4_l1_f2_r8_o10_4_8_16_32_26_d1_g2_3_4_5_ntap VDD REF FIXED BIT0 BIT1 BIT2 BIT3 CG GBIT0 GBIT1 GBIT2 GBIT3
RREF    VDD  REF    10k
IFIXED  VDD  FIXED  dc 59.0277778u
RFIXED  VDD  FIXED  495k
IBIT0   VDD  BIT0   dc 25.5u
RBIT0   VDD  BIT0   2.2meg
IBIT1   VDD  BIT1   dc 49u
RBIT1   VDD  BIT1   1.1meg
IBIT2   VDD  BIT2   dc 94.5u
RBIT2   VDD  BIT2   440k
IBIT3   VDD  BIT3   dc 199u
RBIT3   VDD  BIT3   220k
ICG     VDD  CG     dc 158.321429u
RCG     VDD  CG     148.076923k
.ends yanbal_pmirror_w4_l1_f2_r8_o10_4_8_16_32_26_d1_g2_3_4_5_ntap
