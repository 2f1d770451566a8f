* hilo-corner arc characterisation: the arcs of one cell side by side, one input per arc rising at t_edge1 and
* falling at t_edge2, each over t_ramp (t_ramp1 the first); a run that times one edge alone starts the input high
* (v_start = vdd: its first edge is flat, and short) or falls after t_stop. Values are written as numbers, not
* params: a loaded deck reaches its other points by alter, without reset (spice/alter.py).
* point: T={{ temperature_c }} C; {{ analysis }}; {% for name, value in params.items() %}{{ name }}={{ value }} {% endfor %}
{%- set p = params %}
.lib "{{ model_library }}" {{ process }}
{% for netlist in netlists -%}
.include "{{ netlist }}"
{% endfor -%}
.option {{ options }}
.option temp={{ temperature_c }}

vpwr vpwr 0 {{ p.vdd }}
{% for arc in arcs %}
* {{ arc.label }}: {{ arc.cell }} {{ arc.related_pin }} -> {{ arc.output_pin }} ({{ arc.timing_sense }})
vin_{{ arc.label }} in_{{ arc.label }} 0 pwl(0 {{ p.v_start }} {{ p.t_edge1 }} {{ p.v_start }} {{ p.t_edge1 + p.t_ramp1 }} {{ p.vdd }} {{ p.t_edge2 }} {{ p.vdd }} {{ p.t_edge2 + p.t_ramp }} 0)
x_{{ arc.label }} {{ arc.nodes | join(' ') }} {{ arc.subckt }}
c_{{ arc.label }} out_{{ arc.label }} 0 {{ p[arc.load_param] }}
{%- set first_out = 'fall' if arc.timing_sense == 'negative_unate' else 'rise' %}
{%- set second_out = 'rise' if first_out == 'fall' else 'fall' %}
.meas tran cell_{{ first_out }}_{{ arc.label }} trig v(in_{{ arc.label }}) val={{ p.vdd * input_rise }} rise=1 targ v(out_{{ arc.label }}) val={{ p.vdd * output[first_out] }} {{ first_out }}=1
.meas tran cell_{{ second_out }}_{{ arc.label }} trig v(in_{{ arc.label }}) val={{ p.vdd * input_fall }} fall=1 targ v(out_{{ arc.label }}) val={{ p.vdd * output[second_out] }} {{ second_out }}=1
.meas tran rise_transition_{{ arc.label }} trig v(out_{{ arc.label }}) val={{ p.vdd * slew_lower }} rise=1 targ v(out_{{ arc.label }}) val={{ p.vdd * slew_upper }} rise=1
.meas tran fall_transition_{{ arc.label }} trig v(out_{{ arc.label }}) val={{ p.vdd * slew_upper }} fall=1 targ v(out_{{ arc.label }}) val={{ p.vdd * slew_lower }} fall=1
{#- The input's charge integrated in step with the circuit (a current-controlled source into a capacitor; the
    resistor only gives the operating point a path): `.meas integ` over the saved points was 100-1000 times off
    at 0.4 V, -40 C. A find at the very end of a run fails: the charge is read once the edge has long settled. #}
f_q_{{ arc.label }} q_{{ arc.label }} 0 vin_{{ arc.label }} 1
c_q_{{ arc.label }} q_{{ arc.label }} 0 {{ charge_meter }}
r_q_{{ arc.label }} q_{{ arc.label }} 0 1e30
.meas tran charge_rise_{{ arc.label }} find v(q_{{ arc.label }}) at={{ p.t_edge2 }}
.meas tran charge_end_{{ arc.label }} find v(q_{{ arc.label }}) at={{ p.t_edge2 + 0.99 * (p.t_stop - p.t_edge2) }}
{#- The output just before the run ends: every run answers with it, so a run of one edge alone that stops before its
    output crosses its last threshold still answers, and runs again longer. #}
.meas tran out_end_{{ arc.label }} find v(out_{{ arc.label }}) at={{ 0.999 * p.t_stop }}
{% endfor %}
.tran {{ analysis.split()[1] }} {{ analysis.split()[2] }}
.end
