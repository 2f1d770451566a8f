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
            capacitance : 0.002056374;
            rise_capacitance : 0.002056406;
            fall_capacitance : 0.002056342;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1388741;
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
                    values ("0.0172377, 0.02426629, 0.0418023, 0.08655664, 0.2037952, 0.5158146, 1.350346", \
                        "0.02332163, 0.0299334, 0.04721238, 0.09214864, 0.2098606, 0.5221416, 1.355932", \
                        "0.03487989, 0.043235, 0.06129337, 0.10572, 0.223575, 0.5363865, 1.369573", \
                        "0.05414745, 0.06746013, 0.09105778, 0.1390255, 0.2556553, 0.5686068, 1.402034", \
                        "0.08555168, 0.1070064, 0.145668, 0.2090756, 0.3320307, 0.6424815, 1.476999", \
                        "0.1403648, 0.1733131, 0.2350116, 0.3371318, 0.5036673, 0.8168717, 1.649755", \
                        "0.2464117, 0.293751, 0.3863624, 0.54791, 0.8086222, 1.23253, 2.057863");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.01027717, 0.01333432, 0.02089175, 0.04024194, 0.09122941, 0.2271008, 0.5913086", \
                        "0.01390611, 0.01792804, 0.02600892, 0.04528389, 0.09635588, 0.2323606, 0.5960978", \
                        "0.01840483, 0.02448972, 0.03576203, 0.05763671, 0.1081411, 0.244147, 0.6072305", \
                        "0.02074237, 0.03187042, 0.05033382, 0.0801292, 0.1366846, 0.2709304, 0.6336484", \
                        "0.0200248, 0.03465527, 0.06435083, 0.1138017, 0.1917344, 0.3339906, 0.6953968", \
                        "0.001245954, 0.02674629, 0.07281871, 0.1497867, 0.2731747, 0.4721961, 0.8370394", \
                        "-0.06511615, -0.02620333, 0.04507111, 0.1705665, 0.3742545, 0.6780645, 1.170515");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.01128902, 0.02006315, 0.04347069, 0.1059442, 0.2727422, 0.7181393, 1.907488", \
                        "0.01204943, 0.02020952, 0.0432877, 0.1059454, 0.2727422, 0.7181427, 1.907507", \
                        "0.01724325, 0.02420297, 0.04495716, 0.1053455, 0.2726289, 0.7181418, 1.907521", \
                        "0.02887264, 0.03675895, 0.05507054, 0.1086863, 0.2716227, 0.7180554, 1.907509", \
                        "0.04781944, 0.06162621, 0.08494358, 0.134142, 0.2732508, 0.717275, 1.907464", \
                        "0.07918113, 0.101859, 0.1418391, 0.2048917, 0.3332156, 0.7149104, 1.907397", \
                        "0.13471, 0.1679088, 0.2322305, 0.3375072, 0.5059061, 0.8388416, 1.916567");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.004494746, 0.008003131, 0.01741485, 0.04258071, 0.1097655, 0.2891847, 0.7683796", \
                        "0.00686814, 0.009773012, 0.0180854, 0.04223246, 0.1097338, 0.2891899, 0.7683891", \
                        "0.01158757, 0.01526465, 0.02332909, 0.04507692, 0.1090932, 0.289128, 0.7683664", \
                        "0.0201265, 0.02623513, 0.03687847, 0.05799027, 0.1135161, 0.2885936, 0.7683257", \
                        "0.03557269, 0.04523965, 0.0625643, 0.09039986, 0.1444925, 0.2919047, 0.7685636", \
                        "0.06417287, 0.07953126, 0.1068665, 0.1518257, 0.2243902, 0.3595568, 0.773723", \
                        "0.119307, 0.143136, 0.1864408, 0.2575649, 0.3705621, 0.5568932, 0.9113163");
                }
            }
        }
    }
}
