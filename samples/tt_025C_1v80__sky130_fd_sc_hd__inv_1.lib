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
            max_capacitance : 0.1401662;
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
                    values ("0.01723905, 0.02428066, 0.04178141, 0.08634584, 0.2032982, 0.5158451, 1.350389", \
                        "0.02332215, 0.02992773, 0.04723085, 0.09204912, 0.2094951, 0.5217226, 1.356111", \
                        "0.03487941, 0.0433023, 0.06104139, 0.1056001, 0.2234041, 0.535789, 1.369846", \
                        "0.05414659, 0.06754863, 0.09091567, 0.1380166, 0.2555372, 0.5681792, 1.401898", \
                        "0.08555284, 0.1070529, 0.1458805, 0.2079125, 0.3302041, 0.6426529, 1.475782", \
                        "0.1403731, 0.1733454, 0.2350408, 0.3381545, 0.498314, 0.8176035, 1.64941", \
                        "0.2464268, 0.2938047, 0.3862241, 0.5490886, 0.8105176, 1.221173, 2.066472");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.01027814, 0.01334803, 0.02087496, 0.04019572, 0.09126516, 0.2271896, 0.5911267", \
                        "0.01390635, 0.01797414, 0.02583981, 0.04520592, 0.09637059, 0.2325139, 0.595672", \
                        "0.01840553, 0.02450519, 0.03577768, 0.05702121, 0.1080901, 0.2442603, 0.6074837", \
                        "0.02074356, 0.03184472, 0.05019654, 0.07982194, 0.1353517, 0.2713259, 0.6346049", \
                        "0.0200266, 0.03483169, 0.06454025, 0.1139653, 0.1899059, 0.3334699, 0.6962289", \
                        "0.001254907, 0.02677795, 0.07283047, 0.1501495, 0.2743765, 0.4669561, 0.8414861", \
                        "-0.06509457, -0.02614165, 0.04533874, 0.1705706, 0.3730073, 0.680324, 1.166908");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.01128949, 0.02006368, 0.04347089, 0.1059463, 0.2727535, 0.7181687, 1.907534", \
                        "0.01205013, 0.02010957, 0.04346184, 0.1059484, 0.2727513, 0.7181513, 1.907522", \
                        "0.01724652, 0.02433164, 0.04486307, 0.1059888, 0.2726909, 0.7181532, 1.907535", \
                        "0.02888133, 0.03722319, 0.05451372, 0.1092276, 0.2727427, 0.7179785, 1.907549", \
                        "0.04783023, 0.06165307, 0.08577484, 0.1302278, 0.2773751, 0.7172786, 1.907323", \
                        "0.079184, 0.1018833, 0.1419936, 0.2058599, 0.3255666, 0.7232388, 1.903486", \
                        "0.1347041, 0.1678363, 0.2323488, 0.3390243, 0.5021457, 0.8376298, 1.918061");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.004489096, 0.007996167, 0.01741681, 0.04257684, 0.1097558, 0.2891588, 0.7682039", \
                        "0.00686324, 0.009859908, 0.01795793, 0.0425829, 0.1097374, 0.2891556, 0.7681914", \
                        "0.0115838, 0.01536268, 0.02327894, 0.04477316, 0.109838, 0.2890281, 0.7681867", \
                        "0.02012481, 0.02624438, 0.03715245, 0.05666558, 0.1143383, 0.2890881, 0.7678857", \
                        "0.03556932, 0.04528571, 0.06248502, 0.09122093, 0.140312, 0.2956691, 0.7667148", \
                        "0.06416086, 0.07958173, 0.1068456, 0.1518108, 0.2250531, 0.3555164, 0.7759197", \
                        "0.1192908, 0.1431689, 0.1864505, 0.2576854, 0.3713255, 0.5541706, 0.9172701");
                }
            }
        }
    }
}
