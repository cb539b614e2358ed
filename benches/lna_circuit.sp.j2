{#- ----------------------------------------------------------------------
    lna_circuit.sp.j2         block, sources, port and loads of a bench
    ---------------------------------------------------------------------- #}
.include "{{ header }}"
.include "{{ netlist }}"

* supply and reference
Vdd     vdd    0      dc {vdd}
Ibias   vdd    ibias  dc {{ ibias_a }}

* code lines, 1 at VDD
{% for bit in range(dac_bits) %}
Vdac{{ bit }}   dac{{ bit }}   0      dc {{ "{vdd}" if (dac_code // 2 ** bit) % 2 else "0" }}
{% endfor %}
{% for bit in range(trim_bits) %}
Vptrim{{ bit }} ptrim{{ bit }} 0      dc {{ "{vdd}" if (trim_code // 2 ** bit) % 2 else "0" }}
{% endfor %}

* 50 ohm port with its DC block, the source resistor noiseless
{% if tones is defined %}
Vtone1  emf    mid    dc 0  sin(0 {{ tones.emf_v }} {{ tones.f1 }})
Vtone2  mid    0      dc 0  sin(0 {{ tones.emf_v }} {{ tones.f2 }})
{% else %}
Vsource emf    0      dc 0  ac 1
{% endif %}
Rsource emf    port   {rsrc} noisy=0
Cblock  port   in     1u
{% if wiring_f %}

* wiring on IN, the project's studies only
Cwire   in     0      {{ wiring_f }}
{% endif %}

Xdut    vdd 0 in outp outn ibias {% for bit in range(dac_bits) %}dac{{ bit }} {% endfor %}{% for bit in range(trim_bits) %}ptrim{{ bit }} {% endfor %}{{ cell }}
Cloadp  outp   0      {cload}
Cloadn  outn   0      {cload}

