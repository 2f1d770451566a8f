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
            capacitance : 0.001390361;
            rise_capacitance : 0.001390326;
            fall_capacitance : 0.001390397;
            max_transition : 2.27e+07;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00130856;
            rise_capacitance : 0.001308553;
            fall_capacitance : 0.001308567;
            max_transition : 2.27e+07;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            max_capacitance : 0.09113345;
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
                    values ("297457.7, 412012.1, 682533.9, 1325100, 2857313, 6521031, 1.529507e+07", \
                        "351959.7, 466160.5, 736173.1, 1378313, 2911039, 6576509, 1.535209e+07", \
                        "513839.8, 627558.2, 897058.7, 1538378, 3070249, 6735858, 1.5513e+07", \
                        "979558.2, 1092033, 1360047, 2000021, 3530245, 7193749, 1.597012e+07", \
                        "2289709, 2411630, 2678804, 3313947, 4840714, 8499891, 1.727003e+07", \
                        "5441569, 5812174, 6334870, 7058052, 8558327, 1.220278e+07, 2.096382e+07", \
                        "1.226991e+07, 1.341149e+07, 1.504466e+07, 1.696187e+07, 1.909399e+07, 2.27301e+07, 3.140579e+07");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("36478.44, 39576.03, 46843.02, 64232.1, 105928.3, 205828.9, 445053.2", \
                        "81726.9, 88235.53, 98456.01, 116653.8, 157752.1, 257481.7, 496875.6", \
                        "180024.5, 196424.8, 221811.6, 256903, 306530.5, 404262.8, 642590.2", \
                        "375285, 420559.7, 488535.5, 576793.2, 685175.4, 822029.2, 1058180", \
                        "699275, 824722.8, 1013063, 1253213, 1531128, 1846261, 2221623", \
                        "1002783, 1345224, 1863329, 2525484, 3283477, 4105269, 4998770", \
                        "342499.1, 1219922, 2583126, 4375265, 6451291, 8692247, 1.105008e+07");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("336499.9, 504609.7, 907401.5, 1872492, 4184895, 9725512, 2.300116e+07", \
                        "336502.7, 504608, 907398.7, 1872492, 4184896, 9725528, 2.300118e+07", \
                        "336500.9, 504611.5, 907401.1, 1872488, 4184894, 9725529, 2.300115e+07", \
                        "337335.7, 504627, 907292.3, 1872503, 4184897, 9725511, 2.300117e+07", \
                        "523712.1, 609673.4, 927897.9, 1860929, 4183610, 9725516, 2.300115e+07", \
                        "1636762, 1606947, 1617487, 2058413, 4127722, 9704152, 2.300122e+07", \
                        "4988690, 5017118, 4921575, 4683594, 5227242, 9559112, 2.290131e+07");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("9831.255, 13090, 22139.43, 45097.48, 100745.2, 234122.1, 553553", \
                        "23109.9, 25207.03, 30064.59, 47472.24, 100172.6, 233879, 553595.9", \
                        "62590.09, 66417.57, 72909.37, 81823.2, 113869.1, 232140.1, 552491.1", \
                        "180438.1, 186926.6, 196092.4, 209717.7, 228325.2, 289184.4, 551263.4", \
                        "527029.4, 539955.1, 555627.5, 572889.9, 597632.3, 638113.3, 760378.6", \
                        "1511961, 1550674, 1589210, 1618449, 1645559, 1689761, 1781352", \
                        "4105158, 4278097, 4456915, 4576246, 4633757, 4675160, 4751951");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("372889.6, 490481.8, 767215.4, 1421931, 2979496, 6700292, 1.560829e+07", \
                        "427000.7, 544559.2, 821385.5, 1476308, 3034533, 6756587, 1.566562e+07", \
                        "588059.7, 705453.7, 982130.8, 1636815, 3194918, 6917454, 1.582759e+07", \
                        "1053856, 1170211, 1445496, 2098904, 3655641, 7376658, 1.628647e+07", \
                        "2384371, 2497604, 2768695, 3417166, 4969023, 8684864, 1.758841e+07", \
                        "5829882, 6089297, 6498199, 7181038, 8698874, 1.23987e+07, 2.128884e+07", \
                        "1.408713e+07, 1.475578e+07, 1.586308e+07, 1.738064e+07, 1.933452e+07, 2.295842e+07, 3.176701e+07");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("40480.27, 43522, 50766.32, 68123.23, 109705.1, 209301.8, 447783.6", \
                        "94029.31, 99058.33, 107388.5, 125032.1, 166553, 266175.7, 504868", \
                        "213448.7, 227580.8, 250585, 280797.6, 327591.4, 426109.6, 664665.5", \
                        "458332.8, 499877.1, 564659.1, 650634, 751668.7, 880706.6, 1115577", \
                        "877053.9, 1001930, 1193482, 1440843, 1725276, 2033652, 2389571", \
                        "1243185, 1634998, 2215828, 2943263, 3761529, 4627440, 5523985", \
                        "-130356.6, 1073876, 2866606, 5064514, 7462142, 9946996, 1.247385e+07");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("395347.6, 569441.1, 983954.9, 1972608, 4336165, 9995750, 2.355631e+07", \
                        "395349, 569439.8, 983954.8, 1972608, 4336161, 9995733, 2.355633e+07", \
                        "395345.6, 569441.6, 983955.8, 1972610, 4336164, 9995728, 2.355631e+07", \
                        "395327.6, 569437.4, 983939.4, 1972601, 4336176, 9995726, 2.355627e+07", \
                        "491262.4, 620291.6, 991231.3, 1965751, 4336152, 9995727, 2.355629e+07", \
                        "1291812, 1343550, 1479355, 2113563, 4291374, 9982746, 2.355631e+07", \
                        "3638730, 3823725, 4018001, 4180737, 5140785, 9870562, 2.348069e+07");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("8450.945, 12379.02, 21940.25, 45114.92, 100775.7, 234126.4, 553554.6", \
                        "16188.8, 18393.79, 25071.6, 45715, 100529.2, 234053.8, 553590", \
                        "45456.06, 50616.13, 57374.82, 67842.1, 105627.4, 232065.2, 553231.1", \
                        "138270.9, 148310.2, 160980.2, 175583.3, 194026.8, 260536.8, 546157.5", \
                        "455962.6, 468446.7, 484489.3, 500242.8, 520202.7, 550152.9, 663360.9", \
                        "1625554, 1597322, 1554886, 1516548, 1496881, 1499572, 1548707", \
                        "5394204, 5330220, 5152750, 4850864, 4547551, 4352695, 4295085");
                }
            }
        }
    }
}
