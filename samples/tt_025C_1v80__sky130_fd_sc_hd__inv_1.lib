/* hilo-corner: sky130_fd_sc_hd__inv_1 at 1.8 V, 25.0 C (corner tt_025C_1v80). Tables: the arc's three-region unified logical-effort delay times the ratio measured at each training node, carried in log and joined by cubic splines, all from our own ngspice runs on sky130A tt, fitted 0.4..1.95 V, -40.0..125.0 C. Index grids: inside the shipped corners' supply range, those of the nearest shipped corner file (nearest in supply, then in temperature); below it, the lowest-supply file's, index_2 kept and index_1, max_transition and default_max_transition stretched by s = exp(x^3 / (x^2 + 0.25)), x = ln r, r this corner's delay ratio to that file's supply at this temperature (C*V/I of the inverter's devices from our on-current sweeps). Every written index_1 value is a training one at this very stretch, read, never interpolated; written loads are carried from the training loads by monotone cubics in load. Here: sky130_fd_sc_hd__tt_025C_1v80.lib. max_capacitance: per output pin, the load at which the output transition first reaches this corner's default_max_transition, over every arc, edge and written input transition of the pin; the largest characterised load if it never does. */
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
    lu_table_template ("del_1_6_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_4_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4");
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
            capacitance : 0.002056392;
            rise_capacitance : 0.002056461;
            fall_capacitance : 0.002056323;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.141234;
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
                    values ("0.01722572, 0.02426846, 0.04176888, 0.08633323, 0.2032415, 0.5157225, 1.350253", \
                        "0.02295825, 0.02965581, 0.04702055, 0.09187435, 0.2093527, 0.5216681, 1.356113", \
                        "0.03495911, 0.0433653, 0.06041471, 0.1051398, 0.223048, 0.5352946, 1.369778", \
                        "0.05410188, 0.06750636, 0.09155603, 0.1370732, 0.2548354, 0.5678172, 1.401296", \
                        "0.08543284, 0.1069962, 0.1458353, 0.2094442, 0.3298787, 0.6422861, 1.47613", \
                        "0.1401569, 0.1730664, 0.2346814, 0.3376638, 0.4984526, 0.8173898, 1.648983", \
                        "0.2448241, 0.2922545, 0.3847819, 0.5473449, 0.808441, 1.207898, 2.054482");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.01026688, 0.01333677, 0.02086328, 0.0401836, 0.09125314, 0.2271465, 0.5910412", \
                        "0.01387482, 0.01786978, 0.02560972, 0.0450458, 0.09623137, 0.2323873, 0.5953063", \
                        "0.01803359, 0.02435673, 0.03584742, 0.05637812, 0.1076805, 0.2439973, 0.6073213", \
                        "0.02149578, 0.03152959, 0.04981265, 0.0803247, 0.1343074, 0.2705964, 0.6343078", \
                        "0.01978757, 0.03580901, 0.06494193, 0.113584, 0.191151, 0.3329842, 0.6956955", \
                        "0.001126907, 0.02651382, 0.07287356, 0.1503632, 0.2741555, 0.4671679, 0.8413589", \
                        "-0.0628384, -0.02363326, 0.04907554, 0.1720325, 0.3689761, 0.6778277, 1.154296");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.01128944, 0.02006353, 0.0434708, 0.105946, 0.2727533, 0.7181744, 1.90758", \
                        "0.01161723, 0.02007487, 0.04346772, 0.1059467, 0.2727461, 0.7181677, 1.907557", \
                        "0.01790634, 0.02364384, 0.04393567, 0.1058767, 0.2727348, 0.7181679, 1.907564", \
                        "0.02872714, 0.0374764, 0.0542172, 0.1077096, 0.2724037, 0.7180958, 1.90758", \
                        "0.04790721, 0.06175686, 0.08619522, 0.1310616, 0.2762105, 0.7167398, 1.907492", \
                        "0.07903415, 0.1017174, 0.1418137, 0.2058023, 0.3261658, 0.7233649, 1.90331", \
                        "0.1340307, 0.1673161, 0.2318677, 0.337906, 0.4989768, 0.8264802, 1.913262");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.004487402, 0.007996171, 0.01741682, 0.04257678, 0.1097562, 0.289151, 0.7682032", \
                        "0.006874891, 0.009488117, 0.01766569, 0.04255406, 0.1097517, 0.2891589, 0.7682115", \
                        "0.01151508, 0.01547305, 0.02289993, 0.04385791, 0.109652, 0.2890989, 0.7681995", \
                        "0.0200914, 0.02618362, 0.03730236, 0.0566971, 0.112834, 0.2885644, 0.7680538", \
                        "0.03554022, 0.04526369, 0.0624627, 0.0915388, 0.1414952, 0.2946589, 0.7659312", \
                        "0.06406119, 0.07945915, 0.1066965, 0.1515903, 0.2249227, 0.3562088, 0.7762785", \
                        "0.1185613, 0.1423958, 0.1855186, 0.2564829, 0.3698348, 0.5520277, 0.9052201");
                }
            }
        }
    }
}
