/* hilo-corner: sky130_fd_sc_hd__nand2_1 at 1.6 V, 55.0 C (corner tt_055C_1v60); tables: strong-inversion unified logical effort times a per-entry scale, plus the residual measured at each training node, all from our own ngspice runs on sky130A, fitted 1.5..1.95 V, -40.0..125.0 C. */
library ("hilo_sky130_fd_sc_hd__tt_055C_1v60") {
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
    nom_temperature : 55.0;
    nom_voltage : 1.6;
    voltage_map ("VPWR", 1.6);
    voltage_map ("VPB", 1.6);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    operating_conditions ("tt_055C_1v60") {
        process : 1.0;
        temperature : 55.0;
        voltage : 1.6;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_055C_1v60";
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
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
            capacitance : 0.002018892;
            rise_capacitance : 0.002024478;
            fall_capacitance : 0.002013305;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.001977885;
            rise_capacitance : 0.001996256;
            fall_capacitance : 0.001959513;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            max_capacitance : 0.166636;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            power_down_function : "(!VPWR + VGND)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values ("0.02340935, 0.03181522, 0.05199454, 0.1025941, 0.2340668, 0.580058, 1.491173", \
                        "0.02894226, 0.03716091, 0.05756921, 0.1086706, 0.2405839, 0.5860519, 1.496943", \
                        "0.04320583, 0.05112787, 0.07123833, 0.1226638, 0.2551316, 0.601289, 1.510462", \
                        "0.06818446, 0.08108949, 0.1047457, 0.1557765, 0.2886316, 0.6354546, 1.545812", \
                        "0.1088518, 0.1305062, 0.1697407, 0.2342322, 0.3666922, 0.7139278, 1.625301", \
                        "0.174645, 0.2108229, 0.2767328, 0.3838201, 0.5491121, 0.8955933, 1.807393", \
                        "0.2852855, 0.342947, 0.4512798, 0.6305116, 0.9042558, 1.317426, 2.227796");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values ("0.01984019, 0.0260218, 0.04120943, 0.07999524, 0.1813516, 0.4484992, 1.15177", \
                        "0.02402789, 0.03031804, 0.04578921, 0.08485515, 0.1864399, 0.4532721, 1.15643", \
                        "0.03323603, 0.04099491, 0.0568037, 0.09616488, 0.1980418, 0.4650798, 1.167244", \
                        "0.04568642, 0.05773409, 0.08077491, 0.1226962, 0.2247824, 0.492135, 1.1948", \
                        "0.05983978, 0.07904493, 0.1153428, 0.1780496, 0.2870016, 0.5543479, 1.257494", \
                        "0.06840942, 0.09954671, 0.157931, 0.257141, 0.4184957, 0.6986554, 1.401405", \
                        "0.05075592, 0.1007653, 0.1950335, 0.3546296, 0.6095877, 1.013418, 1.734656");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values ("0.01684666, 0.02707429, 0.05402669, 0.1250107, 0.3118934, 0.8039883, 2.099692", \
                        "0.01681789, 0.02707355, 0.05402342, 0.1250052, 0.3118997, 0.8039814, 2.099725", \
                        "0.02012084, 0.0282889, 0.05401486, 0.1250089, 0.3118941, 0.8039901, 2.0997", \
                        "0.03401418, 0.0418512, 0.06040294, 0.1250961, 0.3118971, 0.8039956, 2.099753", \
                        "0.0591064, 0.07114044, 0.09380444, 0.1424008, 0.3121446, 0.8040063, 2.099753", \
                        "0.1034877, 0.1239121, 0.1601027, 0.2204874, 0.3498353, 0.8040345, 2.09972", \
                        "0.1785943, 0.2137991, 0.276618, 0.37499, 0.5287271, 0.8778809, 2.099672");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values ("0.01316693, 0.02062346, 0.04018457, 0.09163192, 0.2270488, 0.5836559, 1.522547", \
                        "0.01325369, 0.02060798, 0.04017891, 0.09163175, 0.227043, 0.5836491, 1.522548", \
                        "0.01847488, 0.02395398, 0.04087355, 0.09162715, 0.227056, 0.5836598, 1.52256", \
                        "0.02861425, 0.03659321, 0.05297618, 0.09486556, 0.2270538, 0.5836563, 1.522574", \
                        "0.04892191, 0.06051975, 0.08290182, 0.1253279, 0.2348436, 0.583673, 1.522595", \
                        "0.08636695, 0.1047363, 0.1383607, 0.1972328, 0.304448, 0.5978818, 1.522589", \
                        "0.1546512, 0.1845969, 0.238488, 0.3277995, 0.47711, 0.7484543, 1.543793");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values ("0.03304659, 0.04080268, 0.06041953, 0.1108236, 0.242303, 0.5884227, 1.499432", \
                        "0.03870632, 0.04655956, 0.06637648, 0.117044, 0.2488023, 0.5942646, 1.505132", \
                        "0.05288672, 0.06069668, 0.08057347, 0.1314727, 0.2635575, 0.609564, 1.518741", \
                        "0.08424239, 0.09395174, 0.1143637, 0.1651995, 0.2975103, 0.643954, 1.554113", \
                        "0.1368971, 0.1528611, 0.1853464, 0.244184, 0.3762156, 0.7228593, 1.633828", \
                        "0.222791, 0.2494621, 0.3037165, 0.4005984, 0.5591728, 0.9051708, 1.816329", \
                        "0.36376, 0.4073031, 0.4972742, 0.6593951, 0.9210108, 1.32757, 2.237366");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values ("0.02422523, 0.03022451, 0.04524519, 0.08395478, 0.185264, 0.4523958, 1.155656", \
                        "0.0287864, 0.03492566, 0.05018768, 0.08912583, 0.1906945, 0.4574807, 1.160175", \
                        "0.03802601, 0.04484919, 0.06037313, 0.09957886, 0.2013899, 0.4686869, 1.170375", \
                        "0.05294339, 0.06226979, 0.08179978, 0.123023, 0.2252272, 0.4926708, 1.195776", \
                        "0.07290686, 0.08795565, 0.1173978, 0.1715917, 0.2796733, 0.5477938, 1.251434", \
                        "0.09134152, 0.1172416, 0.1663812, 0.2506054, 0.3933576, 0.6739146, 1.378773", \
                        "0.08616878, 0.1317862, 0.2167635, 0.3577332, 0.5794656, 0.9432556, 1.670369");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values ("0.02403375, 0.03435707, 0.06145755, 0.132635, 0.3197833, 0.812176, 2.108199", \
                        "0.02403223, 0.03435715, 0.06144988, 0.1326215, 0.3197767, 0.812151, 2.108145", \
                        "0.0246927, 0.03444781, 0.06145046, 0.1326268, 0.3197785, 0.8121524, 2.108194", \
                        "0.03601169, 0.04346308, 0.0653089, 0.1326268, 0.319785, 0.8121482, 2.108165", \
                        "0.06103681, 0.07256762, 0.0951364, 0.1469486, 0.3198968, 0.8121546, 2.108141", \
                        "0.1068405, 0.1257886, 0.1611162, 0.2216648, 0.3547362, 0.8121624, 2.108195", \
                        "0.1850987, 0.2180621, 0.2785108, 0.3759828, 0.5300599, 0.8835278, 2.108075");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values ("0.01318375, 0.0206294, 0.04016213, 0.09163256, 0.2270617, 0.5836404, 1.522559", \
                        "0.01320283, 0.02061955, 0.04018453, 0.09162868, 0.2270632, 0.5836534, 1.522545", \
                        "0.01557269, 0.02204629, 0.04047464, 0.09163189, 0.2270598, 0.5836312, 1.522558", \
                        "0.02309523, 0.03012962, 0.04711826, 0.09355549, 0.2270573, 0.583663, 1.52258", \
                        "0.03973961, 0.04863811, 0.06805901, 0.111989, 0.2321494, 0.583615, 1.522583", \
                        "0.07371179, 0.08639834, 0.1123717, 0.1636104, 0.2760792, 0.5936184, 1.522563", \
                        "0.1431129, 0.1616452, 0.199432, 0.2689994, 0.399956, 0.6899405, 1.538858");
                }
            }
        }
    }
}
