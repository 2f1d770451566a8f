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
            capacitance : 0.002056372;
            rise_capacitance : 0.002056408;
            fall_capacitance : 0.002056336;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1399248;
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
                    values ("0.01712359, 0.02398651, 0.04141242, 0.08617824, 0.2034576, 0.515541, 1.349948", \
                        "0.0229995, 0.02969473, 0.04704822, 0.0920135, 0.2097279, 0.5219986, 1.355958", \
                        "0.03498474, 0.04344362, 0.06133982, 0.1054919, 0.2235375, 0.5363526, 1.36981", \
                        "0.05423217, 0.06755553, 0.09170627, 0.1400215, 0.2557227, 0.5689848, 1.402714", \
                        "0.08561875, 0.1070959, 0.1456926, 0.2101423, 0.3352706, 0.6435239, 1.478187", \
                        "0.1404865, 0.1733735, 0.2349253, 0.3362272, 0.5025469, 0.8204918, 1.650341", \
                        "0.2449321, 0.2924618, 0.3853608, 0.546899, 0.8047973, 1.220081, 2.048201");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.01039033, 0.01344915, 0.02080978, 0.03986907, 0.09094783, 0.22696, 0.5911353", \
                        "0.01389012, 0.01782597, 0.0258508, 0.045131, 0.09625413, 0.2322637, 0.5960254", \
                        "0.01819432, 0.02442731, 0.03586696, 0.05773266, 0.1079485, 0.2440962, 0.6067589", \
                        "0.02131324, 0.03225025, 0.05042844, 0.08042534, 0.1377071, 0.270995, 0.633951", \
                        "0.01902622, 0.03389371, 0.06513222, 0.1151947, 0.1921001, 0.3371496, 0.6964866", \
                        "0.001321596, 0.02704099, 0.07053362, 0.1473275, 0.2750174, 0.4700774, 0.840289", \
                        "-0.06216451, -0.02280232, 0.05105486, 0.1716647, 0.3636099, 0.6754961, 1.15379");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.01130085, 0.02006573, 0.04346841, 0.1059444, 0.2727412, 0.7181368, 1.907513", \
                        "0.01163616, 0.02013108, 0.04338985, 0.1059444, 0.2727416, 0.7181391, 1.907521", \
                        "0.01772496, 0.02417644, 0.0445206, 0.1050207, 0.2727173, 0.7181369, 1.907513", \
                        "0.0289701, 0.03703814, 0.05555562, 0.1090209, 0.2710214, 0.7181075, 1.907505", \
                        "0.04781332, 0.06179449, 0.08504764, 0.134902, 0.2761726, 0.7166296, 1.907464", \
                        "0.0791964, 0.10167, 0.141602, 0.2036967, 0.3307593, 0.7198221, 1.907583", \
                        "0.1342301, 0.1677052, 0.2319375, 0.3366755, 0.5010566, 0.8194039, 1.914864");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.004653883, 0.008073098, 0.01741198, 0.04256681, 0.1097648, 0.2891835, 0.7683712", \
                        "0.006897577, 0.009495674, 0.01774646, 0.04221695, 0.1097669, 0.2891898, 0.7683887", \
                        "0.01158449, 0.01543851, 0.02334605, 0.0446818, 0.1087947, 0.2891801, 0.7682903", \
                        "0.02018007, 0.026291, 0.03704929, 0.05840309, 0.1140648, 0.2881412, 0.7682912", \
                        "0.03567983, 0.04535763, 0.06271222, 0.09061181, 0.1452865, 0.2954082, 0.7685464", \
                        "0.06414588, 0.07951041, 0.1068412, 0.1517672, 0.2237471, 0.3571571, 0.7799864", \
                        "0.1186544, 0.1424373, 0.1856199, 0.2565088, 0.3693429, 0.5542519, 0.8912229");
                }
            }
        }
    }
}
