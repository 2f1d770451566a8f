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
    lu_table_template ("del_1_6_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6");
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
            capacitance : 0.002056395;
            rise_capacitance : 0.002056465;
            fall_capacitance : 0.002056325;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1401732;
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
                    values ("0.01723902, 0.02428064, 0.04178137, 0.08634739, 0.2032584, 0.5157382, 1.350268", \
                        "0.02332198, 0.02992771, 0.0472308, 0.09204933, 0.2094994, 0.5216579, 1.356215", \
                        "0.03487937, 0.04330238, 0.06104134, 0.1055999, 0.2234087, 0.5357569, 1.37014", \
                        "0.05414666, 0.06754891, 0.09091589, 0.1380166, 0.255537, 0.5681793, 1.40217", \
                        "0.08555275, 0.1070534, 0.1458812, 0.2079123, 0.330204, 0.6426547, 1.47573", \
                        "0.1403731, 0.1733454, 0.2350408, 0.3381534, 0.4983139, 0.8176062, 1.649402", \
                        "0.2464268, 0.2938047, 0.3862243, 0.5490815, 0.810484, 1.221172, 2.066474");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.01027814, 0.01334799, 0.02087496, 0.04019576, 0.09126586, 0.2271601, 0.5910381", \
                        "0.01390634, 0.01797413, 0.02583976, 0.04520591, 0.0963711, 0.2324984, 0.595563", \
                        "0.01840553, 0.02450519, 0.03577779, 0.05702131, 0.1080902, 0.2442648, 0.6074467", \
                        "0.02074356, 0.03184472, 0.05019595, 0.0798206, 0.1353517, 0.2713258, 0.6346222", \
                        "0.0200266, 0.03483172, 0.06453804, 0.1139624, 0.1899037, 0.3334698, 0.6962282", \
                        "0.001254885, 0.02677799, 0.07282725, 0.1501499, 0.2743651, 0.4669529, 0.8414869", \
                        "-0.06509461, -0.0261418, 0.04533804, 0.1705661, 0.3730074, 0.680289, 1.166898");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.01128949, 0.02006366, 0.0434709, 0.1059458, 0.2727514, 0.7181731, 1.907578", \
                        "0.01205032, 0.02010958, 0.04346205, 0.1059478, 0.2727481, 0.7181454, 1.907564", \
                        "0.01724552, 0.02433152, 0.04486304, 0.1059886, 0.2726896, 0.7181556, 1.90757", \
                        "0.028881, 0.03722281, 0.05451315, 0.1092282, 0.2727428, 0.7179831, 1.907572", \
                        "0.04783373, 0.06165258, 0.08577531, 0.1302303, 0.277376, 0.7172761, 1.907334", \
                        "0.07918392, 0.1018833, 0.1419938, 0.2058546, 0.3255764, 0.7232338, 1.903474", \
                        "0.1347041, 0.1678363, 0.2323473, 0.3390878, 0.502268, 0.837639, 1.918014");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.004489096, 0.007996182, 0.01741684, 0.04257685, 0.1097559, 0.2891512, 0.7682064", \
                        "0.006863241, 0.009859918, 0.01795767, 0.04258286, 0.1097372, 0.2891558, 0.7682011", \
                        "0.0115838, 0.01536268, 0.02327835, 0.04477307, 0.109838, 0.2890285, 0.7681957", \
                        "0.02012481, 0.02624437, 0.03715383, 0.0566693, 0.114339, 0.2890872, 0.7678918", \
                        "0.03556933, 0.04528562, 0.06249158, 0.09123274, 0.1403192, 0.2956694, 0.7667137", \
                        "0.06416093, 0.07958163, 0.1068544, 0.1518082, 0.2251027, 0.3555323, 0.7759176", \
                        "0.1192908, 0.1431693, 0.186452, 0.2576956, 0.3713307, 0.5543022, 0.9173217");
                }
            }
        }
    }
}
