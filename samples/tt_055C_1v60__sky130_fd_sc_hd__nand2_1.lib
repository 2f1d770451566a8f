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
            capacitance : 0.002019074;
            rise_capacitance : 0.002024472;
            fall_capacitance : 0.002013677;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.001978131;
            rise_capacitance : 0.001996361;
            fall_capacitance : 0.001959902;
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
                    values ("0.02340941, 0.03181468, 0.0519944, 0.1025933, 0.2340874, 0.5800499, 1.491167", \
                        "0.02894195, 0.03716107, 0.05757021, 0.1086712, 0.2405825, 0.5860546, 1.496964", \
                        "0.04320559, 0.05112758, 0.07123907, 0.1226635, 0.2551285, 0.6012901, 1.510457", \
                        "0.0681841, 0.08108889, 0.1047462, 0.1557791, 0.288632, 0.6354602, 1.545825", \
                        "0.1088512, 0.130507, 0.1697377, 0.2342315, 0.3666923, 0.7139306, 1.625289", \
                        "0.1746463, 0.2108211, 0.2767308, 0.383818, 0.5491117, 0.8955946, 1.807397", \
                        "0.2852857, 0.3429471, 0.4512786, 0.6305129, 0.9042559, 1.317421, 2.227801");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values ("0.01984057, 0.0260218, 0.04120889, 0.07999533, 0.1813515, 0.4484997, 1.151771", \
                        "0.02402744, 0.03031803, 0.04578891, 0.08485476, 0.1864398, 0.4532736, 1.156433", \
                        "0.033238, 0.0409946, 0.05680358, 0.0961644, 0.1980409, 0.4650791, 1.167239", \
                        "0.04568809, 0.05772831, 0.08077475, 0.1226974, 0.2247819, 0.4921336, 1.194796", \
                        "0.05983943, 0.07904314, 0.1153424, 0.1780483, 0.2870015, 0.5543493, 1.257499", \
                        "0.06841145, 0.09954577, 0.1579298, 0.2571417, 0.4184915, 0.6986566, 1.401408", \
                        "0.05075778, 0.1007659, 0.1950345, 0.354626, 0.6095853, 1.013415, 1.734657");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values ("0.01684637, 0.02707435, 0.05402618, 0.1250087, 0.3118888, 0.8039815, 2.099711", \
                        "0.01681649, 0.02707106, 0.05402912, 0.1250023, 0.3118961, 0.803991, 2.099735", \
                        "0.02012155, 0.02828811, 0.054021, 0.1250015, 0.3118976, 0.8039947, 2.099704", \
                        "0.03400898, 0.04184885, 0.0604131, 0.1250961, 0.311901, 0.8039826, 2.099751", \
                        "0.0591096, 0.071142, 0.09380034, 0.1424082, 0.3121523, 0.8040152, 2.099749", \
                        "0.1034851, 0.1239118, 0.1601044, 0.2204785, 0.3498376, 0.8040358, 2.09974", \
                        "0.178591, 0.2138015, 0.2766192, 0.3749926, 0.528721, 0.877896, 2.099638");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values ("0.01316631, 0.02062175, 0.04018605, 0.09162643, 0.2270553, 0.5836506, 1.522578", \
                        "0.01325176, 0.02060449, 0.04017823, 0.09162243, 0.2270539, 0.5836535, 1.522576", \
                        "0.0184734, 0.02395181, 0.0408778, 0.0916288, 0.2270664, 0.5836473, 1.522555", \
                        "0.02862304, 0.0365942, 0.05298558, 0.09486521, 0.2270435, 0.58363, 1.522555", \
                        "0.04891771, 0.06052179, 0.08290255, 0.1253183, 0.2348499, 0.5836647, 1.522601", \
                        "0.0863671, 0.1047335, 0.1383604, 0.1972335, 0.3044392, 0.5978892, 1.522592", \
                        "0.1546444, 0.1845966, 0.2384862, 0.3278005, 0.4771207, 0.7484392, 1.543783");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values ("0.0330467, 0.04080277, 0.06041979, 0.110823, 0.2423092, 0.5883944, 1.499434", \
                        "0.0387065, 0.04656004, 0.06637637, 0.1170447, 0.2488024, 0.5942694, 1.505165", \
                        "0.05288618, 0.0606967, 0.08057367, 0.1314725, 0.2635573, 0.6095646, 1.518729", \
                        "0.08424586, 0.0939551, 0.1143637, 0.1651993, 0.2975103, 0.643956, 1.554115", \
                        "0.1368976, 0.1528649, 0.1853453, 0.2441827, 0.3762157, 0.7228562, 1.633822", \
                        "0.2227927, 0.2494546, 0.3037211, 0.4005996, 0.559172, 0.9051691, 1.816323", \
                        "0.3637593, 0.4073019, 0.4972732, 0.6593936, 0.9210118, 1.327569, 2.237357");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values ("0.02422619, 0.03022462, 0.04524728, 0.08395721, 0.1852632, 0.452394, 1.155658", \
                        "0.02878647, 0.03492555, 0.05018823, 0.08912586, 0.1907005, 0.4574769, 1.160182", \
                        "0.03802714, 0.04484926, 0.0603736, 0.09957868, 0.2013929, 0.4686826, 1.170334", \
                        "0.05294342, 0.06226598, 0.08180002, 0.1230229, 0.2252274, 0.4926722, 1.195774", \
                        "0.07290678, 0.08795456, 0.1173941, 0.171592, 0.2796732, 0.5477934, 1.251426", \
                        "0.09134288, 0.1172431, 0.1663771, 0.2506073, 0.3933554, 0.6739135, 1.378772", \
                        "0.08617136, 0.1317863, 0.2167631, 0.3577342, 0.5794667, 0.9432556, 1.670368");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values ("0.02403597, 0.03435524, 0.06145568, 0.1326304, 0.3197894, 0.8121588, 2.108168", \
                        "0.02402909, 0.03435991, 0.0614524, 0.132636, 0.3197781, 0.81217, 2.108167", \
                        "0.02469111, 0.03444477, 0.06144379, 0.1326295, 0.3197752, 0.8121431, 2.108176", \
                        "0.03602384, 0.04346086, 0.06529895, 0.1326302, 0.3197868, 0.8121496, 2.108183", \
                        "0.06102226, 0.07256904, 0.0951321, 0.1469501, 0.3198861, 0.8121583, 2.108205", \
                        "0.1068376, 0.1257873, 0.161112, 0.2216621, 0.3547287, 0.8121723, 2.108148", \
                        "0.1850998, 0.2180674, 0.2785114, 0.3759812, 0.5300743, 0.8834853, 2.108118");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
                    values ("0.01318323, 0.02062848, 0.04016347, 0.09163081, 0.2270608, 0.5836401, 1.522577", \
                        "0.01320332, 0.02062291, 0.04018179, 0.09161883, 0.2270627, 0.5836508, 1.522582", \
                        "0.01557531, 0.02204885, 0.04046713, 0.09163261, 0.2270597, 0.5836229, 1.522541", \
                        "0.02308708, 0.03012919, 0.04712238, 0.09356794, 0.2270545, 0.5836421, 1.52255", \
                        "0.03973904, 0.04863634, 0.06806317, 0.1119873, 0.2321549, 0.5836272, 1.522581", \
                        "0.07371561, 0.08639541, 0.1123793, 0.1636135, 0.2760849, 0.5936106, 1.522545", \
                        "0.1431098, 0.1616428, 0.1994355, 0.2689955, 0.3999663, 0.6899233, 1.538872");
                }
            }
        }
    }
}
