* hilo-corner P/N ratio bench: a template inverter (Wp = ratio x Wn) driven by a copy of itself, loaded by
* {{ fanout }} copies (every copy sized like it); rise and fall delays of the middle one (x_dut)
* point: T={{ temperature_c }} C; {{ analysis }}
.lib "{{ model_library }}" {{ process }}
.option {{ options }}
.option temp={{ temperature_c }}
.param {% for name, value in params.items() %}{{ name }}={{ value }} {% endfor %}

.param wn={{ wn_um }}
.param wp={ratio*wn}
.subckt pn_inverter in out vpwr vgnd
x_p out in vpwr vpwr {{ pfet }} w={wp} l={{ length_um }}
x_n out in vgnd vgnd {{ nfet }} w={wn} l={{ length_um }}
.ends

vpwr vpwr 0 {vdd}
vin in 0 pwl(0 0 {t_edge1} 0 {t_edge1+t_ramp} {vdd} {t_edge2} {vdd} {t_edge2+t_ramp} 0)
x_drive in a vpwr 0 pn_inverter
x_dut a y vpwr 0 pn_inverter
* the load's input current, for the charge its {{ fanout }} gates take per edge
vsense y load 0
{% for k in range(1, fanout + 1) -%}
x_load{{ k }} load out{{ k }} vpwr 0 pn_inverter
{% endfor %}
* edge 1: in rises, a falls, y rises (pull-up); edge 2: in falls, a rises, y falls (pull-down)
.meas tran rise trig v(a) val={vdd*{{ threshold }}} fall=1 targ v(y) val={vdd*{{ threshold }}} rise=1
.meas tran fall trig v(a) val={vdd*{{ threshold }}} rise=1 targ v(y) val={vdd*{{ threshold }}} fall=1
.meas tran rise_transition trig v(y) val={vdd*{{ slew_lower }}} rise=1 targ v(y) val={vdd*{{ slew_upper }}} rise=1
.meas tran fall_transition trig v(y) val={vdd*{{ slew_upper }}} fall=1 targ v(y) val={vdd*{{ slew_lower }}} fall=1
.meas tran input_rise_transition trig v(a) val={vdd*{{ slew_lower }}} rise=1 targ v(a) val={vdd*{{ slew_upper }}} rise=1
.meas tran input_fall_transition trig v(a) val={vdd*{{ slew_upper }}} fall=1 targ v(a) val={vdd*{{ slew_lower }}} fall=1
.meas tran load_charge_rise integ i(vsense) from={t_edge1} to={t_edge2}
.meas tran load_charge_fall integ i(vsense) from={t_edge2} to={t_stop}
.tran {{ analysis.split()[1] }} {{ analysis.split()[2] }}
.end
