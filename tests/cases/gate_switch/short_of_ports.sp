* Test stand-in for the gate switch, ideal resistors
* ----------------------------------------------------------------------
* short_of_ports.sp         four ports where the cell has five
* ----------------------------------------------------------------------

.subckt yanbal_gateswitch_w0p5_l0p15_f2_d1 GATE REF CTRL VDD
RN      GATE   REF    5k
RP      GATE   VDD    3k
Rctrl   CTRL   REF    1g
.ends yanbal_gateswitch_w0p5_l0p15_f2_d1
