/* hilo-corner: sky130_fd_sc_hd__inv_1 at 1.8 V, 25.0 C (corner tt_025C_1v80); tables: strong-inversion unified logical effort times a per-entry scale, plus the residual measured at each training node, all from our own ngspice runs on sky130A, fitted 1.5..1.95 V, -40.0..125.0 C. */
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
            capacitance : 0.00205168;
            rise_capacitance : 0.002057227;
            fall_capacitance : 0.002046132;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.181284;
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
                    values ("0.01722313, 0.02425409, 0.04176187, 0.08635434, 0.2035608, 0.515669, 1.350473", \
                        "0.02295775, 0.02965324, 0.0470198, 0.09189682, 0.2095473, 0.5218574, 1.355485", \
                        "0.03495462, 0.04337686, 0.06039096, 0.1051523, 0.2231483, 0.5360527, 1.369366", \
                        "0.05409804, 0.06749226, 0.0916354, 0.1369572, 0.2548522, 0.568162, 1.40253", \
                        "0.08541775, 0.1069571, 0.1457496, 0.2098956, 0.3291871, 0.6423709, 1.477354", \
                        "0.1401412, 0.173013, 0.2345153, 0.3373877, 0.5004598, 0.8147392, 1.649478", \
                        "0.2448069, 0.2921907, 0.3845337, 0.5468135, 0.8077357, 1.214514, 2.047754");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.01026599, 0.01333276, 0.0208484, 0.04013135, 0.09106879, 0.2274277, 0.5915783", \
                        "0.01386087, 0.01786048, 0.02560626, 0.04502838, 0.09617354, 0.2322757, 0.5962501", \
                        "0.01802471, 0.02434549, 0.03585082, 0.05636938, 0.1076174, 0.2439119, 0.6073824", \
                        "0.0214944, 0.03151176, 0.04976908, 0.08041085, 0.1340965, 0.2704475, 0.6341203", \
                        "0.01977942, 0.03578514, 0.06487147, 0.11345, 0.191673, 0.3317396, 0.6954662", \
                        "0.001114099, 0.02647283, 0.07276363, 0.1501314, 0.2737351, 0.4695603, 0.8369013", \
                        "-0.06286015, -0.02369904, 0.04889041, 0.1716415, 0.3682599, 0.6766288, 1.162849");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.01132619, 0.02006942, 0.04348705, 0.1059519, 0.2727533, 0.7181361, 1.907508", \
                        "0.01166761, 0.02008408, 0.04347889, 0.1059554, 0.2727513, 0.718161, 1.907522", \
                        "0.01792505, 0.02366033, 0.0439078, 0.1059543, 0.2727566, 0.7181559, 1.907521", \
                        "0.02876383, 0.03750388, 0.05431306, 0.107431, 0.2727504, 0.7181376, 1.907531", \
                        "0.04792506, 0.06175421, 0.08625199, 0.1311309, 0.2752085, 0.7181585, 1.9075", \
                        "0.07903604, 0.1016907, 0.1417601, 0.2061973, 0.3250948, 0.7206449, 1.907524", \
                        "0.134037, 0.1672769, 0.2316733, 0.3376637, 0.5008374, 0.8199562, 1.908267");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.004590459, 0.008041408, 0.01745215, 0.04260383, 0.1097978, 0.2892295, 0.7683308", \
                        "0.006979846, 0.009588593, 0.01770705, 0.04260756, 0.1098081, 0.2891842, 0.7683636", \
                        "0.01159509, 0.01553933, 0.02305143, 0.04375673, 0.1097887, 0.2892213, 0.768253", \
                        "0.02012248, 0.0262082, 0.03732628, 0.05709897, 0.1123481, 0.289231, 0.7683335", \
                        "0.03555928, 0.04526485, 0.06244849, 0.09154809, 0.1420169, 0.2932599, 0.7683505", \
                        "0.06407774, 0.07945917, 0.106643, 0.1515104, 0.2251802, 0.3553705, 0.772768", \
                        "0.1185735, 0.1423742, 0.1854306, 0.2563132, 0.3695469, 0.5538251, 0.8971555");
                }
            }
        }
    }
}
