/* hilo-corner: sky130_fd_sc_hd__inv_1 at 1.8 V, 25.0 C (corner tt_025C_1v80). Tables: the arc's three-region unified logical-effort delay times the ratio measured at each training node, carried in log and joined by cubic splines, all from our own ngspice runs on sky130A tt, fitted 0.4..1.95 V, -40.0..125.0 C. Index grids: inside the shipped corners' supply range, those of the nearest shipped corner file (nearest in supply, then in temperature); below it, the lowest-supply file's, index_2 kept and index_1, max_transition and default_max_transition stretched by this corner's delay ratio to that file's supply at this temperature (C*V/I of the inverter's devices from our on-current sweeps). Here: sky130_fd_sc_hd__tt_025C_1v80.lib. max_capacitance: per output pin, the load at which the output transition first reaches this corner's max_transition, over every arc, edge and input transition of the pin; the largest characterised load if it never does. */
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
            capacitance : 0.00205639;
            rise_capacitance : 0.002056393;
            fall_capacitance : 0.002056388;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1416801;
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
                    values ("0.01719308, 0.02421027, 0.04181339, 0.08627877, 0.2038497, 0.516371, 1.35096", \
                        "0.02310611, 0.02969469, 0.04698121, 0.09193207, 0.2093754, 0.5223914, 1.356981", \
                        "0.0347188, 0.04277262, 0.06098682, 0.1041878, 0.2239095, 0.5353457, 1.37046", \
                        "0.05448947, 0.06799244, 0.09243799, 0.1355841, 0.2560526, 0.5669385, 1.40246", \
                        "0.08526285, 0.1062391, 0.1470807, 0.2114861, 0.3261469, 0.6439302, 1.478212", \
                        "0.1403085, 0.1730664, 0.2359, 0.3361812, 0.5073221, 0.8070051, 1.645049", \
                        "0.2447427, 0.2915414, 0.3862708, 0.5472591, 0.8088071, 1.218535, 2.051918");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.01025278, 0.01329523, 0.02087037, 0.04002612, 0.0912994, 0.2275992, 0.5919273", \
                        "0.01377916, 0.01776996, 0.02606308, 0.04433952, 0.09666314, 0.2321685, 0.5966392", \
                        "0.01823659, 0.02436649, 0.03595405, 0.05632481, 0.1073145, 0.2440464, 0.6082634", \
                        "0.02134489, 0.03137679, 0.05068772, 0.08076717, 0.1336198, 0.2703859, 0.6346719", \
                        "0.02005024, 0.03571931, 0.0654952, 0.112901, 0.1950687, 0.3282332, 0.6936463", \
                        "0.0009877714, 0.02610019, 0.07426256, 0.1500246, 0.2738085, 0.4719925, 0.8406726", \
                        "-0.06278702, -0.02415659, 0.05062816, 0.171044, 0.3712441, 0.6750071, 1.163041");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.0113127, 0.02008296, 0.04348864, 0.1059609, 0.272782, 0.7182753, 1.907775", \
                        "0.01181749, 0.02003741, 0.04314945, 0.1064203, 0.2723175, 0.718624, 1.908145", \
                        "0.01685157, 0.02369875, 0.04430061, 0.1053625, 0.2734443, 0.7178278, 1.907827", \
                        "0.02987685, 0.03689433, 0.05438755, 0.1059583, 0.2745101, 0.71708, 1.907266", \
                        "0.04697833, 0.06197942, 0.08756444, 0.1305394, 0.2729611, 0.7207127, 1.909455", \
                        "0.07983417, 0.1012236, 0.1426663, 0.2065941, 0.3238861, 0.7195379, 1.904885", \
                        "0.1337071, 0.1671183, 0.2327859, 0.3383056, 0.5042542, 0.8103069, 1.904091");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.004560956, 0.008047038, 0.01744794, 0.04267903, 0.1098736, 0.2898397, 0.7698701", \
                        "0.006945757, 0.009688923, 0.017837, 0.0421613, 0.1104453, 0.2894165, 0.7698638", \
                        "0.01159699, 0.01501122, 0.02293393, 0.0438455, 0.1097602, 0.2899581, 0.7700868", \
                        "0.02012088, 0.02670308, 0.03801269, 0.05615291, 0.1118872, 0.2903798, 0.7702502", \
                        "0.03562111, 0.04462924, 0.06282274, 0.09226794, 0.1417318, 0.2920693, 0.7679004", \
                        "0.06406648, 0.07961256, 0.1077536, 0.1503802, 0.228641, 0.3510349, 0.7739113", \
                        "0.1186132, 0.1419257, 0.1865507, 0.2563004, 0.3700103, 0.5579111, 0.901823");
                }
            }
        }
    }
}
