* hilo-corner whole-path check: {{ top }} ({{ instances | length }} instances), {{ driven }} -> {{ output }}
* point: T={{ temperature_c }} C; {{ analysis }}; {% for name, value in params.items() %}{{ name }}={{ value }} {% endfor %}
{%- set p = params %}
.lib "{{ model_library }}" {{ process }}
{% for netlist in netlists -%}
.include "{{ netlist }}"
{% endfor -%}
.option {{ options }}
.option temp={{ temperature_c }}

vpwr vpwr 0 {{ p.vdd }}
vin {{ driven }} 0 pwl(0 0 {{ p.t_edge1 }} 0 {{ p.t_edge1 + p.t_ramp }} {{ p.vdd }} {{ p.t_edge2 }} {{ p.vdd }} {{ p.t_edge2 + p.t_ramp }} 0)
{% for port in tied_high -%}
* {{ port }} held at logic 1
vtie_{{ port }} {{ port }} vpwr 0
{% endfor -%}
{% for inst in instances -%}
x{{ inst.name }} {{ inst.nodes | join(' ') }} {{ inst.cell }}
{% endfor -%}
cload {{ output }} 0 {{ p.cl }}
.meas tran path_rise trig v({{ driven }}) val={{ p.vdd * input_rise }} rise=1 targ v({{ output }}) val={{ p.vdd * output_threshold }} td={{ p.t_edge1 }} cross=1
.meas tran path_fall trig v({{ driven }}) val={{ p.vdd * input_fall }} fall=1 targ v({{ output }}) val={{ p.vdd * output_threshold }} td={{ p.t_edge2 }} cross=1
.meas tran out_at_edge2 find v({{ output }}) at={{ p.t_edge2 }}
.meas tran out_at_stop find v({{ output }}) at={{ p.t_edge2 + 0.99 * (p.t_stop - p.t_edge2) }}
.tran {{ analysis.split()[1] }} {{ analysis.split()[2] }}
.end
