* Test stand-in for the gate switch, ideal switches and sources
* ----------------------------------------------------------------------
* high_line_worse.sp        weaker switches and more leak on the high line
* ----------------------------------------------------------------------
* The NMOS is a 40 kohm switch from GATE to REF and the PMOS a 20 kohm
* switch from GATE to VDD, both turned at CTRL = 0.9 V. LEVEL holds the
* DC level of REF through the transient. While VDD less LEVEL exceeds
* 1.13 V, as on the low line only, a 10 kohm switch joins the NMOS and a
* 4 kohm switch the PMOS. The gate and the line leak 10 nA/V and 20 nA/V
* of LEVEL to VSS, so the high line is worse in every figure.

.subckt yanbal_gateswitch_w0p5_l0p15_f2_d1 GATE REF CTRL VDD VSS
.model nslow  sw vt=0.9  vh=0 ron=40k roff=1e12
.model nfast  sw vt=0.9  vh=0 ron=10k roff=1e12
.model pslow  sw vt=0.9  vh=0 ron=20k roff=1e12
.model pfast  sw vt=0.9  vh=0 ron=4k  roff=1e12
.model low    sw vt=1.13 vh=0 ron=1m  roff=1e12
SN      GATE   REF    CTRL   VSS    nslow
SNFAST  GATE   NJOIN  CTRL   VSS    nfast
SNLOW   NJOIN  REF    VDD    LEVEL  low
SP      GATE   VDD    VDD    CTRL   pslow
SPFAST  GATE   PJOIN  VDD    CTRL   pfast
SPLOW   PJOIN  VDD    VDD    LEVEL  low
Rlevel  REF    LEVEL  1g
Clevel  LEVEL  VSS    1u
Bgate   GATE   VSS    I = 1e-8 * v(LEVEL)
Bref    REF    VSS    I = 2e-8 * v(LEVEL)
.ends yanbal_gateswitch_w0p5_l0p15_f2_d1
