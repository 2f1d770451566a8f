* hilo-corner verification bench for {{ source }}: every arc of the file side by side, one input edge each
* point: T={{ temperature_c }} C; {{ analysis }}
.lib "{{ model_library }}" {{ process }}
.include "{{ netlist }}"
.option {{ options }}
.option temp={{ temperature_c }}
.param {% for name, value in params.items() %}{{ name }}={{ value }} {% endfor %}

vpwr vpwr 0 {vdd}
{% for arc in arcs %}
* {{ arc.label }}: {{ arc.cell }} {{ arc.related_pin }} -> {{ arc.output_pin }}; the run's params set the edge's direction
vin_{{ arc.label }} in_{{ arc.label }} 0 pwl(0 {vin0_{{ arc.label }}} {t_edge} {vin0_{{ arc.label }}} {t_edge+ramp_{{ arc.label }}} {vin1_{{ arc.label }}})
x_{{ arc.label }} {{ arc.nodes | join(' ') }} {{ arc.cell }}
c_{{ arc.label }} out_{{ arc.label }} 0 {cl_{{ arc.label }}}
{#- First crossings in either direction: an output that moves the other way than the file's timing_sense says
    still gives numbers (the other edge's delay, a negative transition), so a wrong sense is caught by value. #}
.meas tran delay_{{ arc.label }} trig v(in_{{ arc.label }}) val={vtrig_{{ arc.label }}} cross=1 targ v(out_{{ arc.label }}) val={vtarg_{{ arc.label }}} cross=1
.meas tran slew_{{ arc.label }} trig v(out_{{ arc.label }}) val={vslew1_{{ arc.label }}} cross=1 targ v(out_{{ arc.label }}) val={vslew2_{{ arc.label }}} cross=1
.meas tran charge_{{ arc.label }} integ i(vin_{{ arc.label }}) from=0 to={t_stop}
{% endfor %}
.tran {{ analysis.split()[1] }} {{ analysis.split()[2] }}
.end
