* Test stand-in for the PMOS DAC mirror, ideal sources and resistors
* ----------------------------------------------------------------------
* dac_codes.sp              DAC groups off their ratio, distinct resistors
* ----------------------------------------------------------------------
* Each group gives its source current and 1.1 V over its resistor.
*
*   group   source    resistor   current
*   FIXED   96 uA     550k       98 uA
*   BIT0    6 uA      2.2meg     6.5 uA
*   BIT1    11.5 uA   1.1meg     12.5 uA
*   BIT2    21.75 uA  440k       24.25 uA
*   BIT3    46 uA     220k       51 uA

.subckt yanbal_pmirror_w4_l1_f2_r8_o16_1_2_4_8_d1_ntap VDD REF FIXED BIT0 BIT1 BIT2 BIT3
RREF    VDD  REF    10k
IFIXED  VDD  FIXED  dc 96u
RFIXED  VDD  FIXED  550k
IBIT0   VDD  BIT0   dc 6u
RBIT0   VDD  BIT0   2.2meg
IBIT1   VDD  BIT1   dc 11.5u
RBIT1   VDD  BIT1   1.1meg
IBIT2   VDD  BIT2   dc 21.75u
RBIT2   VDD  BIT2   440k
IBIT3   VDD  BIT3   dc 46u
RBIT3   VDD  BIT3   220k
.ends yanbal_pmirror_w4_l1_f2_r8_o16_1_2_4_8_d1_ntap
