/* hilo-corner: sky130_fd_sc_hd__nand2_1 at 0.43 V, -30.0 C (corner tt_n30C_0v43). Tables: the arc's three-region unified logical-effort delay times the ratio measured at each training node, carried in log and joined by cubic splines, all from our own ngspice runs on sky130A tt, fitted 0.4..1.95 V, -40.0..125.0 C. Index grids: inside the shipped corners' supply range, those of the nearest shipped corner file (nearest in supply, then in temperature); below it, the lowest-supply file's, index_2 kept and index_1, max_transition and default_max_transition stretched by this corner's delay ratio to that file's supply at this temperature (C*V/I of the inverter's devices from our on-current sweeps). Here: sky130_fd_sc_hd__ss_n40C_1v28.lib, index_1 stretched x4.959e+06. max_capacitance: per output pin, the load at which the output transition first reaches this corner's max_transition, over every arc, edge and input transition of the pin; the largest characterised load if it never does. */
library ("hilo_sky130_fd_sc_hd__tt_n30C_0v43") {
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
    default_max_transition : 2.479361e+07;
    default_input_pin_cap : 0.0;
    default_output_pin_cap : 0.0;
    default_inout_pin_cap : 0.0;
    default_fanout_load : 1.0;
    default_cell_leakage_power : 0.0;
    default_leakage_power_density : 0.0;
    nom_process : 1.0;
    nom_temperature : -30.0;
    nom_voltage : 0.43;
    voltage_map ("VPWR", 0.43);
    voltage_map ("VPB", 0.43);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    operating_conditions ("tt_n30C_0v43") {
        process : 1.0;
        temperature : -30.0;
        voltage : 0.43;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_n30C_0v43";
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
            capacitance : 0.001390253;
            rise_capacitance : 0.001390234;
            fall_capacitance : 0.001390272;
            max_transition : 2.479361e+07;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.001308289;
            rise_capacitance : 0.001308177;
            fall_capacitance : 0.0013084;
            max_transition : 2.479361e+07;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            max_capacitance : 0.1109288;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            power_down_function : "(!VPWR + VGND)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("49587.21, 139700.6, 393574.2, 1108805, 3123801, 8800590, 2.479361e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("246413, 341584.3, 566740.3, 1099130, 2370105, 5409652, 1.268764e+07", \
                        "290890.5, 385587.1, 610178, 1142631, 2414527, 5455199, 1.273421e+07", \
                        "424538.5, 518631.5, 742245, 1273669, 2544869, 5586063, 1.286626e+07", \
                        "810095.1, 902223.7, 1123352, 1653668, 2922298, 5961540, 1.324294e+07", \
                        "1894498, 1990520, 2214212, 2737688, 4001275, 7035184, 1.430821e+07", \
                        "4462911, 4793723, 5274990, 5767667, 7082686, 1.012242e+07, 1.724184e+07", \
                        "9423498, 1.055848e+07, 1.233577e+07, 1.40771e+07, 1.570759e+07, 1.870372e+07, 2.605851e+07");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("49587.21, 139700.6, 393574.2, 1108805, 3123801, 8800590, 2.479361e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("35403.16, 38788.91, 46415.43, 63690.79, 105380.1, 204000.3, 438694.7", \
                        "80390.2, 85673.78, 95778.28, 114105.5, 156468.6, 256261.9, 492671.8", \
                        "176006.6, 192697.7, 219394, 249810, 297823.2, 399711.8, 639044.9", \
                        "367749.8, 410082.4, 480289.2, 564582.4, 671162.7, 801956.8, 1029526", \
                        "685655.9, 805499.9, 1000168, 1222743, 1501624, 1813734, 2165908", \
                        "998067.6, 1313791, 1841368, 2476557, 3221213, 4050502, 4939507", \
                        "433654.2, 1223939, 2539088, 4146482, 6253079, 8504003, 1.072434e+07");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("49587.21, 139700.6, 393574.2, 1108805, 3123801, 8800590, 2.479361e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("278984.3, 418371.6, 752307.3, 1552351, 3469415, 8062822, 1.906844e+07", \
                        "278994, 418373.8, 752301.8, 1552356, 3469469, 8062922, 1.906849e+07", \
                        "278978.4, 418362, 752303, 1552375, 3469423, 8062908, 1.906872e+07", \
                        "280494.1, 419134.7, 752272.2, 1552493, 3469461, 8062683, 1.906861e+07", \
                        "445596.8, 511594.5, 763072, 1566258, 3465502, 8053059, 1.90955e+07", \
                        "1519654, 1447243, 1390041, 1697375, 3507750, 8107522, 1.89452e+07", \
                        "4406894, 4631386, 4783344, 4387243, 4285084, 7899376, 1.975653e+07");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("49587.21, 139700.6, 393574.2, 1108805, 3123801, 8800590, 2.479361e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("10351.89, 13736.73, 22303.13, 44245.4, 99093.31, 230220.7, 543437", \
                        "21325.9, 23540.25, 30109.42, 49274.02, 99585.99, 229323.1, 545957", \
                        "63084.94, 66548.07, 70586.89, 76029.76, 119086.2, 236709.9, 534035.1", \
                        "176963.3, 182885.8, 195082.8, 211621, 211620.8, 288636.3, 585989.7", \
                        "516694.2, 530604.7, 547436.3, 557437.9, 605726.4, 621130.6, 686788.8", \
                        "1460144, 1501442, 1558754, 1590817, 1598447, 1679883, 1825996", \
                        "3924968, 4101631, 4323665, 4417220, 4620982, 4571410, 4350040");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("49587.21, 139700.6, 393574.2, 1108805, 3123801, 8800590, 2.479361e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("325691.9, 428916.4, 672444.7, 1246257, 2613066, 5879045, 1.369653e+07", \
                        "371983.8, 475094.4, 718616.1, 1292951, 2660638, 5927633, 1.374625e+07", \
                        "511883.1, 614532, 857348.9, 1431103, 2798718, 6066313, 1.38857e+07", \
                        "917672.8, 1018816, 1259405, 1831221, 3196534, 6462390, 1.428171e+07", \
                        "2076374, 2177326, 2414906, 2976803, 4335453, 7594447, 1.540429e+07", \
                        "5120030, 5338007, 5693721, 6207765, 7594392, 1.084558e+07, 1.852497e+07", \
                        "1.22767e+07, 1.283296e+07, 1.388447e+07, 1.538483e+07, 1.673903e+07, 1.986095e+07, 2.809431e+07");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("49587.21, 139700.6, 393574.2, 1108805, 3123801, 8800590, 2.479361e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("39671.43, 42771.79, 50139.1, 67599.02, 109021.5, 207206, 441249", \
                        "91202.86, 95641.35, 104734.1, 122887.9, 164976.6, 264578.8, 500667.7", \
                        "209600.7, 223832.9, 246067.6, 271305.3, 319983.3, 422229.2, 657118.5", \
                        "445252.6, 484833, 553479.3, 640372.2, 729688.9, 853737.3, 1102420", \
                        "838192.6, 962783.5, 1165304, 1398947, 1698529, 1995329, 2291433", \
                        "968969.3, 1398728, 2093189, 2852706, 3659080, 4558931, 5516066", \
                        "-1838056, -297612.2, 2031740, 4250432, 7164126, 9760593, 1.163253e+07");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("49587.21, 139700.6, 393574.2, 1108805, 3123801, 8800590, 2.479361e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("346883.5, 499820.4, 864599.6, 1734454, 3815486, 8796922, 2.072771e+07", \
                        "346882.4, 499805.9, 864581.4, 1734479, 3815543, 8796977, 2.072798e+07", \
                        "346871.4, 499782.8, 864559.7, 1734490, 3815444, 8796855, 2.072758e+07", \
                        "348353.6, 499719.1, 863440.7, 1735511, 3815276, 8796285, 2.073085e+07", \
                        "421961.3, 538505.1, 865700.5, 1746762, 3812234, 8788420, 2.075246e+07", \
                        "1122150, 1145452, 1265870, 1819825, 3846404, 8832780, 2.063264e+07", \
                        "3024477, 3302713, 3646826, 3768921, 4362805, 8648408, 2.13398e+07");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("49587.21, 139700.6, 393574.2, 1108805, 3123801, 8800590, 2.479361e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("8982.588, 12574.7, 21624.94, 44335.55, 99022.45, 230038.9, 543932.4", \
                        "14873.15, 18543.71, 26803.15, 46378.01, 99078.92, 229892.9, 544258.1", \
                        "46458.61, 48820.3, 53741.12, 66301.42, 111006.7, 232331.8, 539429.6", \
                        "138619.5, 149893.1, 164969.4, 172358.6, 182097, 269705.5, 564754", \
                        "476668.7, 480841.9, 488579.3, 501282.5, 522654.6, 530992.2, 642673.9", \
                        "1754788, 1707106, 1628784, 1545121, 1494383, 1497094, 1539735", \
                        "5504596, 5655311, 5681014, 5146690, 4725277, 4380069, 4092059");
                }
            }
        }
    }
}
