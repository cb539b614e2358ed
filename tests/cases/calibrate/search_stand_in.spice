* ----------------------------------------------------------------------
* search_stand_in.spice     LNA of ideal parts for the code search
* ----------------------------------------------------------------------
* A test stand-in with the block's ports. OUTP less OUTN in dB is
* gain_cross less the DAC code, plus trim_gain dB a trim code above 4,
* and the signed phase imbalance is 2 degrees a trim code less
* phase_cross: the first code past balance is known for any crossings.

.subckt lna VDD VSS IN OUTP OUTN IBIAS DAC0 DAC1 DAC2 DAC3 PTRIM0 PTRIM1 PTRIM2

* codes from the lines, high above half VDD
Bdac    dac    VSS    v = u(v(DAC0) - 0.9) + 2 * u(v(DAC1) - 0.9) + 4 * u(v(DAC2) - 0.9) + 8 * u(v(DAC3) - 0.9)
Btrim   trim   VSS    v = u(v(PTRIM0) - 0.9) + 2 * u(v(PTRIM1) - 0.9) + 4 * u(v(PTRIM2) - 0.9)
Rdac    dac    VSS    1k
Rtrim   trim   VSS    1k

* input and reference loads
Rin     IN     VSS    50
Rbias   IBIAS  VSS    1k

* the input turned 90 degrees at fop
Ecopy   copy   VSS    IN   VSS  1
Cquad   copy   sense  1p
Vquad   sense  VSS    0
Hquad   quad   VSS    Vquad     {1 / (6.283185307179586 * fop * 1e-12)}
Rquad   quad   VSS    1k

* outputs
Bp      OUTP   VSS    v = v(IN) * pwr(10, (gain_cross - v(dac) + trim_gain * (v(trim) - 4)) / 20)
Bn      OUTN   VSS    v = -(v(IN) * cos(2 * pi / 180 * (phase_cross - v(trim))) + v(quad) * sin(2 * pi / 180 * (phase_cross - v(trim))))

.ends lna
