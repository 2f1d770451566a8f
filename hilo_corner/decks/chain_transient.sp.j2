* hilo-corner whole-path check: {{ top }} ({{ instances | length }} instances), {{ driven }} -> {{ output }}
* point: T={{ temperature_c }} C; {{ analysis }}
.lib "{{ model_library }}" {{ process }}
{% for netlist in netlists -%}
.include "{{ netlist }}"
{% endfor -%}
.option {{ options }}
.option temp={{ temperature_c }}
.param {% for name, value in params.items() %}{{ name }}={{ value }} {% endfor %}

vpwr vpwr 0 {vdd}
vin {{ driven }} 0 pwl(0 0 {t_edge1} 0 {t_edge1+t_ramp} {vdd} {t_edge2} {vdd} {t_edge2+t_ramp} 0)
{% for port in tied_high -%}
* {{ port }} held at logic 1
vtie_{{ port }} {{ port }} vpwr 0
{% endfor -%}
{% for inst in instances -%}
x{{ inst.name }} {{ inst.nodes | join(' ') }} {{ inst.cell }}
{% endfor -%}
cload {{ output }} 0 {cl}
.meas tran path_rise trig v({{ driven }}) val={vdd*{{ input_rise }}} rise=1 targ v({{ output }}) val={vdd*{{ output_threshold }}} td={t_edge1} cross=1
.meas tran path_fall trig v({{ driven }}) val={vdd*{{ input_fall }}} fall=1 targ v({{ output }}) val={vdd*{{ output_threshold }}} td={t_edge2} cross=1
.meas tran out_at_edge2 find v({{ output }}) at={t_edge2}
.meas tran out_at_stop find v({{ output }}) at={t_edge2 + 0.99*(t_stop - t_edge2)}
.tran {{ analysis.split()[1] }} {{ analysis.split()[2] }}
.end
