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
            capacitance : 0.002056375;
            rise_capacitance : 0.002056412;
            fall_capacitance : 0.002056338;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1401799;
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
                    values ("0.0172377, 0.02428117, 0.04179023, 0.08641583, 0.2036931, 0.5160644, 1.350388", \
                        "0.02332163, 0.0299284, 0.04723639, 0.09208465, 0.2097621, 0.5220454, 1.356303", \
                        "0.03487989, 0.04330302, 0.06104458, 0.1056149, 0.2235191, 0.5362154, 1.370096", \
                        "0.05414745, 0.06754982, 0.09091834, 0.1380237, 0.255576, 0.5685788, 1.402322", \
                        "0.08555168, 0.107054, 0.1458826, 0.2079162, 0.3302224, 0.6427526, 1.476683", \
                        "0.1403648, 0.1733419, 0.2350361, 0.3381534, 0.4983262, 0.8176544, 1.649712", \
                        "0.2464117, 0.2938003, 0.3862207, 0.549083, 0.8105162, 1.221203, 2.066602");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.01027717, 0.01334652, 0.02087181, 0.04018851, 0.0911995, 0.2272383, 0.5912744", \
                        "0.01390611, 0.01797355, 0.02583864, 0.04520334, 0.09634648, 0.2322554, 0.5960859", \
                        "0.01840483, 0.02450433, 0.0357773, 0.05702121, 0.1080875, 0.2440204, 0.6072086", \
                        "0.02074237, 0.03184335, 0.05019581, 0.07982201, 0.1353516, 0.2712995, 0.6334863", \
                        "0.0200248, 0.03482996, 0.06453865, 0.1139647, 0.1899054, 0.3334593, 0.6958698", \
                        "0.001245954, 0.02677248, 0.0728278, 0.1501484, 0.274372, 0.4669522, 0.8413732", \
                        "-0.06511615, -0.02615783, 0.04532938, 0.1705632, 0.3730011, 0.6803091, 1.166849");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.01128902, 0.02006311, 0.04347002, 0.1059423, 0.2727412, 0.7181339, 1.907501", \
                        "0.01204943, 0.02010855, 0.04346026, 0.1059419, 0.2727399, 0.7181417, 1.907509", \
                        "0.01724325, 0.02432635, 0.04485775, 0.1059818, 0.272681, 0.7181396, 1.907516", \
                        "0.02887264, 0.03721161, 0.05450071, 0.1092172, 0.2727303, 0.7179529, 1.907521", \
                        "0.04781944, 0.0616415, 0.0857584, 0.1302052, 0.2773527, 0.7172399, 1.907285", \
                        "0.07918113, 0.1018824, 0.1419863, 0.2058337, 0.325518, 0.7231781, 1.9034", \
                        "0.13471, 0.1678415, 0.2323454, 0.3390185, 0.5020974, 0.8375296, 1.917921");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.004494746, 0.007999484, 0.01741992, 0.04258033, 0.1097611, 0.289193, 0.7683851", \
                        "0.00686814, 0.009862248, 0.01796117, 0.04258544, 0.1097396, 0.2891822, 0.7683647", \
                        "0.01158757, 0.01536462, 0.02328099, 0.04477409, 0.1098417, 0.2890555, 0.7683756", \
                        "0.0201265, 0.02624633, 0.03715379, 0.05666531, 0.1143446, 0.2891199, 0.7680702", \
                        "0.03557269, 0.04528856, 0.06248708, 0.09122262, 0.1403166, 0.2957084, 0.7668735", \
                        "0.06417287, 0.07958919, 0.1068497, 0.151813, 0.2250678, 0.3555763, 0.7761034", \
                        "0.119307, 0.1431783, 0.1864571, 0.2576897, 0.3713399, 0.5542286, 0.9175235");
                }
            }
        }
    }
}
