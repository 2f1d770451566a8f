* hilo-corner on-current sweep: gate and drain tied, |VGS| = |VDS| = V, as in a switching gate's first instant
* point: T={{ temperature_c }} C; {{ analysis }}
.lib "{{ model_library }}" {{ process }}
.option {{ options }}
.option temp={{ temperature_c }}
.param {% for name, value in params.items() %}{{ name }}={{ value }} {% endfor %}

vsupply supply 0 0
{% for device in devices %}
* {{ device.model }} W={{ device.width_um }}u L={{ device.length_um }}u
e_{{ device.label }} g_{{ device.label }} 0 supply 0 {{ device.polarity }}
vd_{{ device.label }} g_{{ device.label }} d_{{ device.label }} 0
x_{{ device.label }} d_{{ device.label }} g_{{ device.label }} 0 0 {{ device.model }} w={{ device.width_um }} l={{ device.length_um }}
{% for name, volts in supplies %}.meas dc ion_{{ device.label }}_{{ name }} find i(vd_{{ device.label }}) at={{ volts }}
{% endfor %}
{% endfor %}
.dc {{ analysis.split()[1:] | join(' ') }}
.end
