* hilo-corner DC vectors for {{ cell }} from {{ source }}: each input held at 0 V or the supply, each output read at the operating point
* point: T={{ temperature_c }} C; {{ analysis }}; {% for name, value in params.items() %}{{ name }}={{ value }} {% endfor %}
{%- set p = params %}
.lib "{{ model_library }}" {{ process }}
.include "{{ netlist }}"
.option {{ options }}
.option temp={{ temperature_c }}

vpwr vpwr 0 {{ p.vdd }}
{%- for pin in inputs %}
vin_{{ pin }} in_{{ pin }} 0 {{ p['vin_' + pin] }}
{%- endfor %}
{#- Every output floats: a DC vector asks no load of it. #}
x_{{ cell }} {{ nodes | join(' ') }} {{ cell }}
{#- The swept source drives nothing, so every point of its sweep is the cell's operating point; a `.meas dc` needs
    a sweep of two points to find a value, and reads the first. #}
{{ sweep_source }} sweep 0 0
{%- for pin in outputs %}
.meas dc vout_{{ pin }} find v(out_{{ pin }}) at=0
{%- endfor %}
.{{ analysis }}
.end
