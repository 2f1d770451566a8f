* hilo-corner verification bench for {{ source }}: the arcs of one run (verify/bench.py shared_runs) side by side, one input edge each
* point: T={{ temperature_c }} C; {{ analysis }}; {% for name, value in params.items() %}{{ name }}={{ value }} {% endfor %}
{%- set p = params %}
.lib "{{ model_library }}" {{ process }}
.include "{{ netlist }}"
.option {{ options }}
.option temp={{ temperature_c }}

vpwr vpwr 0 {{ p.vdd }}
{% for arc in arcs %}
* {{ arc.label }}: {{ arc.cell }} {{ arc.related_pin }} -> {{ arc.output_pin }}; the run's params set the edge's direction
vin_{{ arc.label }} in_{{ arc.label }} 0 pwl(0 {{ p['vin0_' + arc.label] }} {{ p.t_edge }} {{ p['vin0_' + arc.label] }} {{ p.t_edge + p['ramp_' + arc.label] }} {{ p['vin1_' + arc.label] }})
x_{{ arc.label }} {{ arc.nodes | join(' ') }} {{ arc.cell }}
c_{{ arc.label }} out_{{ arc.label }} 0 {{ p['cl_' + arc.label] }}
{#- First crossings in either direction: an output that moves the other way than the file's timing_sense says
    still gives numbers (the other edge's delay, a negative transition), so a wrong sense is caught by value. #}
.meas tran delay_{{ arc.label }} trig v(in_{{ arc.label }}) val={{ p['vtrig_' + arc.label] }} cross=1 targ v(out_{{ arc.label }}) val={{ p['vtarg_' + arc.label] }} cross=1
.meas tran slew_{{ arc.label }} trig v(out_{{ arc.label }}) val={{ p['vslew1_' + arc.label] }} cross=1 targ v(out_{{ arc.label }}) val={{ p['vslew2_' + arc.label] }} cross=1
{#- The input's charge integrated by ngspice in step with the circuit's own charges (a current-controlled source
    into a capacitor; the resistor only gives the DC operating point a path). `.meas integ` over the saved points
    was 100-1000 times off at 0.4 V, -40 C, where a window is a million ramps long. #}
f_q_{{ arc.label }} q_{{ arc.label }} 0 vin_{{ arc.label }} 1
c_q_{{ arc.label }} q_{{ arc.label }} 0 {{ charge_meter }}
r_q_{{ arc.label }} q_{{ arc.label }} 0 1e30
.meas tran charge_{{ arc.label }} find v(q_{{ arc.label }}) at={{ p.t_stop }}
{% endfor %}
.tran {{ analysis.split()[1] }} {{ analysis.split()[2] }}
.end
