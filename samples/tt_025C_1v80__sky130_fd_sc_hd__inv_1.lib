/* hilo-corner: sky130_fd_sc_hd__inv_1 at 1.8 V, 25.0 C (corner tt_025C_1v80); tables: strong-inversion unified logical effort times a per-entry scale, plus the residual measured at each training node, all from our own ngspice runs on sky130A, fitted 1.5..1.95 V, -40.0..125.0 C. */
library ("hilo_sky130_fd_sc_hd__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    default_max_transition : 1.5;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_inout_pin_cap : 0.0;
    default_fanout_load : 1.0;
    default_cell_leakage_power : 0.0;
    default_leakage_power_density : 0.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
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
        pin ("A") {
            direction : "input";
            capacitance : 0.00205158;
            rise_capacitance : 0.002057171;
            fall_capacitance : 0.00204599;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.181284;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            power_down_function : "(!VPWR + VGND)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.0172227, 0.02425358, 0.04176083, 0.08635504, 0.2035613, 0.5157181, 1.350508", \
                        "0.02295786, 0.02965567, 0.04701981, 0.09189697, 0.2095472, 0.521855, 1.355481", \
                        "0.03495598, 0.04337745, 0.06039101, 0.1051535, 0.223148, 0.5360522, 1.369448", \
                        "0.05410032, 0.06749332, 0.09163437, 0.136957, 0.254852, 0.5681617, 1.402538", \
                        "0.08541968, 0.1069574, 0.1457496, 0.2098961, 0.3291879, 0.6423722, 1.477353", \
                        "0.1401412, 0.1730151, 0.234517, 0.3373879, 0.5004602, 0.8147405, 1.649484", \
                        "0.2448074, 0.2921892, 0.3845322, 0.5468142, 0.8077331, 1.214517, 2.047745");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.01026625, 0.01333264, 0.02084827, 0.04013212, 0.09106987, 0.227426, 0.59158", \
                        "0.01386133, 0.01786188, 0.02560615, 0.04502832, 0.09617343, 0.2322777, 0.5962509", \
                        "0.01802509, 0.02434474, 0.03585132, 0.05636951, 0.1076183, 0.243911, 0.6073822", \
                        "0.0214903, 0.03151324, 0.04976895, 0.08041652, 0.1340968, 0.2704481, 0.6341241", \
                        "0.01977974, 0.03578745, 0.06487228, 0.1134489, 0.1916734, 0.3317396, 0.6954657", \
                        "0.001114556, 0.02647562, 0.07276292, 0.1501313, 0.2737356, 0.4695375, 0.8369091", \
                        "-0.06286035, -0.02369965, 0.04889243, 0.1716415, 0.3682561, 0.6766342, 1.16285");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.01132602, 0.02006946, 0.04348988, 0.1059553, 0.2727569, 0.7181616, 1.907507", \
                        "0.01166836, 0.02008208, 0.04348048, 0.1059555, 0.2727558, 0.7181587, 1.907517", \
                        "0.01793464, 0.02366221, 0.04390856, 0.1059496, 0.2727452, 0.7181571, 1.907506", \
                        "0.02874835, 0.03750956, 0.05430829, 0.1074247, 0.272759, 0.7181421, 1.907521", \
                        "0.04792172, 0.06176368, 0.08625521, 0.1311349, 0.2752109, 0.7181598, 1.907524", \
                        "0.0790354, 0.1016915, 0.1417585, 0.2061968, 0.3251025, 0.7206429, 1.907497", \
                        "0.1340354, 0.1672718, 0.2316703, 0.3376606, 0.5008255, 0.8199429, 1.908326");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.004592077, 0.008042501, 0.01744937, 0.04259634, 0.109787, 0.2892229, 0.7683411", \
                        "0.006986004, 0.009576104, 0.01770369, 0.04260826, 0.1098025, 0.289223, 0.7683656", \
                        "0.01160211, 0.01553702, 0.02305134, 0.04375304, 0.1097869, 0.2892263, 0.76822", \
                        "0.02010198, 0.02620548, 0.03732682, 0.05710175, 0.1123358, 0.2892417, 0.7682388", \
                        "0.03555745, 0.04526863, 0.06244687, 0.09154553, 0.1420195, 0.2932586, 0.7683624", \
                        "0.06407503, 0.07945617, 0.1066463, 0.1515126, 0.2251915, 0.3553911, 0.7728021", \
                        "0.1185783, 0.1423705, 0.1854357, 0.2563159, 0.3695494, 0.5538284, 0.89715");
                }
            }
        }
    }
}
