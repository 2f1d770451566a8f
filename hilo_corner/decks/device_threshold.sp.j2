* hilo-corner constant-current threshold: each device's gate swept at fixed |VDS|
* point: T={{ temperature_c }} C; {{ analysis }}
.lib "{{ model_library }}" {{ process }}
.option {{ options }}
.option temp={{ temperature_c }}
.param {% for name, value in params.items() %}{{ name }}={{ value }} {% endfor %}

vgate gate 0 0
{% for device in devices %}
* {{ device.model }} W={{ device.width_um }}u L={{ device.length_um }}u, criterion {{ device.criterion_current }} A
vd_{{ device.label }} drain_{{ device.label }} 0 {{ '{' }}{{ device.drain_sign }}vds{{ '}' }}
eg_{{ device.label }} g_{{ device.label }} 0 gate 0 {{ device.drain_sign }}1
x_{{ device.label }} drain_{{ device.label }} g_{{ device.label }} 0 0 {{ device.model }} w={{ device.width_um }} l={{ device.length_um }}
.meas dc vth_{{ device.label }} find v(gate) when i(vd_{{ device.label }})={{ device.source_current }}
{% endfor %}
.dc {{ analysis.split()[1:] | join(' ') }}
.end
