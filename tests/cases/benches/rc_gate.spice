* test stand-in for the RF nfet: a series RC gate and a drain resistor
.subckt yanbal_nfet_w1p5_l0p15_f80_d2_g0p8 D G S B
Rgate  G  inner  20
Cgate  inner  S  150f
Rdrain D  S  9k
.ends yanbal_nfet_w1p5_l0p15_f80_d2_g0p8
