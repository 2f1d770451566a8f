/* hilo-corner: sky130_fd_sc_hd__nand2_1 at 0.43 V, -30.0 C (corner tt_n30C_0v43). Tables: the arc's three-region unified logical-effort delay times the ratio measured at each training node, carried in log and joined by cubic splines, all from our own ngspice runs on sky130A tt, fitted 0.4..1.95 V, -40.0..125.0 C. Index grids: inside the shipped corners' supply range, those of the nearest shipped corner file (nearest in supply, then in temperature); below it, the lowest-supply file's, index_2 kept and index_1, max_transition and default_max_transition stretched by this corner's delay ratio to that file's supply at this temperature (C*V/I of the inverter's devices from our on-current sweeps). Here: sky130_fd_sc_hd__ss_n40C_1v28.lib, index_1 stretched x4.54e+06. max_capacitance: per output pin, the load at which the output transition first reaches this corner's max_transition, over every arc, edge and input transition of the pin; the largest characterised load if it never does. */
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
    default_max_transition : 2.27e+07;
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
            capacitance : 0.001390437;
            rise_capacitance : 0.001390321;
            fall_capacitance : 0.001390554;
            max_transition : 2.27e+07;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00130865;
            rise_capacitance : 0.001308549;
            fall_capacitance : 0.001308751;
            max_transition : 2.27e+07;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            max_capacitance : 0.09113433;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            power_down_function : "(!VPWR + VGND)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("297006.1, 411334.4, 682213.1, 1324877, 2856731, 6520406, 1.529462e+07", \
                        "351705.1, 465559.8, 735240.2, 1377454, 2910456, 6575897, 1.535142e+07", \
                        "513650.7, 627151.6, 896186.1, 1537272, 3069313, 6735225, 1.551262e+07", \
                        "979344.6, 1091628, 1359279, 1998561, 3528693, 7193200, 1.597003e+07", \
                        "2289680, 2411354, 2678168, 3312315, 4835882, 8492453, 1.726625e+07", \
                        "5441650, 5812142, 6334079, 7056594, 8554975, 1.219214e+07, 2.094079e+07", \
                        "1.227053e+07, 1.341212e+07, 1.504471e+07, 1.696091e+07, 1.909125e+07, 2.272338e+07, 3.138525e+07");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("36517.43, 39616.32, 46879.66, 64249.91, 105915.7, 205760.1, 444946.1", \
                        "81773.77, 88283.47, 98497.08, 116694.7, 157790.8, 257466.7, 496718.8", \
                        "180089.4, 196473.8, 221905.2, 257023.3, 306652.9, 404311.9, 642313.1", \
                        "375320.5, 420553.8, 488543.5, 576940.3, 685439, 822264.6, 1057983", \
                        "699326.3, 824749.9, 1013078, 1253215, 1531325, 1847621, 2223470", \
                        "1002895, 1345294, 1863377, 2525532, 3283467, 4105528, 5002371", \
                        "342644.4, 1220041, 2583204, 4375307, 6451295, 8692177, 1.105131e+07");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("336457.7, 504563.3, 907340.6, 1872405, 4184743, 9725249, 2.300081e+07", \
                        "336447, 504561.5, 907344.9, 1872407, 4184774, 9725319, 2.300084e+07", \
                        "336432.8, 504551.5, 907328.4, 1872371, 4184735, 9725239, 2.30006e+07", \
                        "337252.1, 504519.5, 907199.1, 1872377, 4184710, 9725266, 2.300082e+07", \
                        "523887.7, 609866.3, 927969.6, 1860789, 4183338, 9725269, 2.300087e+07", \
                        "1636815, 1607194, 1618124, 2059400, 4127638, 9703409, 2.300055e+07", \
                        "4988730, 5016706, 4921580, 4684612, 5228345, 9559125, 2.289984e+07");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("9796.386, 13070.69, 22135.03, 45095.84, 100742.8, 234094.6, 553538.6", \
                        "23043.47, 25144.54, 30004.07, 47437.92, 100178.9, 233862.5, 553542.1", \
                        "62528.53, 66317.59, 72739.64, 81616.48, 113718.8, 232134.9, 552448.9", \
                        "180440.5, 186898.5, 196097, 209483.6, 227927.1, 288888, 551058.3", \
                        "527040.5, 539977.1, 555634.8, 572907.3, 597468.3, 637012.7, 757218.9", \
                        "1512007, 1550692, 1589191, 1618504, 1645482, 1688523, 1777477", \
                        "4105180, 4278075, 4456936, 4576257, 4633644, 4675101, 4750912");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("372484.6, 489910.9, 767055.5, 1421902, 2979151, 6699877, 1.560795e+07", \
                        "426784.7, 544031.9, 820578.7, 1475662, 3034258, 6756301, 1.566511e+07", \
                        "587875.2, 705103.5, 981392.5, 1635943, 3194261, 6917076, 1.582748e+07", \
                        "1053488, 1169740, 1444780, 2097611, 3654355, 7376456, 1.628673e+07", \
                        "2384324, 2497221, 2767934, 3415525, 4964422, 8677820, 1.758489e+07", \
                        "5829946, 6089250, 6497456, 7179478, 8695446, 1.238837e+07, 2.126623e+07", \
                        "1.408832e+07, 1.475644e+07, 1.586317e+07, 1.737904e+07, 1.933118e+07, 2.295189e+07, 3.174667e+07");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("40503.18, 43545.16, 50784.63, 68128.76, 109695.6, 209251.2, 447695.3", \
                        "94067.49, 99102, 107440.6, 125084.2, 166575.7, 266086.6, 504580.7", \
                        "213509, 227680.3, 250704.8, 280887.5, 327680.1, 426177.5, 664329.2", \
                        "458337, 499865.3, 564667.4, 650827.7, 752063.2, 881079.5, 1115495", \
                        "877034.8, 1001913, 1193499, 1440834, 1725555, 2034847, 2391780", \
                        "1243279, 1635051, 2215873, 2943315, 3761638, 4628087, 5530009", \
                        "-130299.7, 1073993, 2866671, 5064539, 7462181, 9947024, 1.2476e+07");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("395336.6, 569431.5, 983930.3, 1972574, 4336132, 9995638, 2.355597e+07", \
                        "395336.6, 569425.4, 983926.2, 1972575, 4336108, 9995565, 2.355582e+07", \
                        "395296.5, 569406.9, 983918.5, 1972555, 4336118, 9995690, 2.3556e+07", \
                        "395271.9, 569364.6, 983867.7, 1972504, 4336107, 9995687, 2.355598e+07", \
                        "491215.5, 620624.7, 991503.1, 1965676, 4335953, 9995626, 2.355593e+07", \
                        "1291342, 1343598, 1480125, 2114338, 4291070, 9982231, 2.355609e+07", \
                        "3638044, 3823238, 4017981, 4182469, 5144773, 9872086, 2.347909e+07");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("8446.099, 12377.07, 21939.62, 45111.85, 100771.8, 234094.8, 553541", \
                        "16133.97, 18337.47, 25034.96, 45705.87, 100530.9, 234026.2, 553539.2", \
                        "45417.92, 50536.44, 57199.96, 67698.37, 105594.3, 232029.2, 553184.2", \
                        "138248.7, 148321.8, 160961.7, 175495.5, 193481.6, 259399.4, 546233.4", \
                        "455982.5, 468457.3, 484492.6, 500217.1, 519785.2, 549255.6, 661637.8", \
                        "1625737, 1597394, 1554960, 1516556, 1496952, 1499423, 1546484", \
                        "5394127, 5330064, 5152830, 4850999, 4547620, 4352382, 4294046");
                }
            }
        }
    }
}
