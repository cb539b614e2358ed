* Test stand-in for the gate switch, ideal resistors
* ----------------------------------------------------------------------
* stuck.sp                  GATE held at VDD whatever CTRL does
* ----------------------------------------------------------------------

.subckt yanbal_gateswitch_w0p5_l0p15_f2_d1 GATE REF CTRL VDD VSS
Rgate   GATE   VDD    1k
Rref    REF    VSS    1g
Rctrl   CTRL   VSS    1g
.ends yanbal_gateswitch_w0p5_l0p15_f2_d1
