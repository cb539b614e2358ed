* Test stand-in for the gate switch, ideal switches and sources
* ----------------------------------------------------------------------
* low_line_worse.sp         leaks that grow with VDD less REF
* ----------------------------------------------------------------------
* The NMOS is a 5 kohm switch from GATE to REF and the PMOS a 3 kohm
* switch from GATE to VDD, both turned at CTRL = 0.9 V. LEVEL holds the
* DC level of REF through the transient. The gate and the line leak
* 10 nA/V and 20 nA/V of VDD less LEVEL, so the low line is worse in
* every figure.

.subckt yanbal_gateswitch_w0p5_l0p15_f2_d1 GATE REF CTRL VDD VSS
.model nswitch sw vt=0.9 vh=0 ron=5k roff=1e12
.model pswitch sw vt=0.9 vh=0 ron=3k roff=1e12
SN      GATE   REF    CTRL   VSS    nswitch
SP      GATE   VDD    VDD    CTRL   pswitch
Rlevel  REF    LEVEL  1g
Clevel  LEVEL  VSS    1u
Bgate   VDD    GATE   I = 1e-8 * (v(VDD) - v(LEVEL))
Bref    VDD    REF    I = 2e-8 * (v(VDD) - v(LEVEL))
.ends yanbal_gateswitch_w0p5_l0p15_f2_d1
