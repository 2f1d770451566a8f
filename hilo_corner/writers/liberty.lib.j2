/* {{ comment }} */
library ("{{ library_name }}") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "{{ header.time_unit_text }}";
    voltage_unit : "{{ header.voltage_unit }}";
    current_unit : "{{ header.current_unit }}";
    leakage_power_unit : "{{ header.leakage_power_unit }}";
    pulling_resistance_unit : "{{ header.pulling_resistance_unit }}";
    capacitive_load_unit (1.0, "{{ header.capacitance_unit_text }}");
{%- for name, value in header.thresholds.items() %}
    {{ name }} : {{ value }};
{%- endfor %}
    slew_derate_from_library : {{ header.slew_derate_from_library }};
    default_max_transition : {{ default_max_transition }};
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_inout_pin_cap : 0.0;
    default_fanout_load : 1.0;
    default_cell_leakage_power : 0.0;
    default_leakage_power_density : 0.0;
    nom_process : 1.0;
    nom_temperature : {{ corner.temperature }};
    nom_voltage : {{ corner.vdd }};
{%- for pin, level in voltage_map %}
    voltage_map ("{{ pin }}", {{ level }});
{%- endfor %}
    operating_conditions ("{{ corner.name }}") {
{%- if extrapolation_note %}
        /* {{ extrapolation_note }}. */
{%- endif %}
        process : 1.0;
        temperature : {{ corner.temperature }};
        voltage : {{ corner.vdd }};
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "{{ corner.name }}";
{%- for template in templates %}
    lu_table_template ("{{ template.name }}") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("{{ template.index_1 }}");
        index_2 ("{{ template.index_2 }}");
    }
{%- endfor %}
{%- for cell in cells %}
    cell ("{{ cell.name }}") {
        area : {{ cell.area }};
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
{%- for pin in cell.inputs %}
        pin ("{{ pin.name }}") {
            direction : "input";
            capacitance : {{ pin.capacitance }};
            rise_capacitance : {{ pin.rise_capacitance }};
            fall_capacitance : {{ pin.fall_capacitance }};
            max_transition : {{ pin.max_transition }};
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
{%- endfor %}
{%- for pin in cell.outputs %}
        pin ("{{ pin.name }}") {
            direction : "output";
            function : "{{ pin.function }}";
            max_capacitance : {{ pin.max_capacitance }};
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            power_down_function : "(!VPWR + VGND)";
{%- for arc in pin.arcs %}
            timing () {
{%- if arc.note %}
                /* {{ arc.note }} */
{%- endif %}
                related_pin : "{{ arc.related_pin }}";
                timing_sense : "{{ arc.timing_sense }}";
                timing_type : "combinational";
{%- for table in arc.tables %}
                {{ table.kind }} ("{{ table.template }}") {
                    index_1 ("{{ table.index_1 }}");
                    index_2 ("{{ table.index_2 }}");
                    values ({% for row in table.rows %}"{{ row }}"{% if not loop.last %}, \
                        {% endif %}{% endfor %});
                }
{%- endfor %}
            }
{%- endfor %}
        }
{%- endfor %}
    }
{%- endfor %}
}
