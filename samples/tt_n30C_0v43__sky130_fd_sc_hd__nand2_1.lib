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
    lu_table_template ("del_1_6_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6");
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
            max_transition : 8057456;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            max_capacitance : 0.09113464;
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
                    values ("297108.7, 411146.8, 681902.2, 1324684, 2856779, 6520393, 1.529415e+07", \
                        "351729.2, 465538.1, 735152.1, 1377359, 2910364, 6575826, 1.535148e+07", \
                        "513648, 627131.2, 896254.5, 1537321, 3069251, 6735187, 1.551266e+07", \
                        "979344, 1091637, 1359283, 1998483, 3528523, 7193112, 1.597009e+07", \
                        "2289690, 2411423, 2678143, 3312263, 4835878, 8492414, 1.726602e+07", \
                        "5441888, 5812154, 6334016, 7056473, 8554954, 1.219211e+07, 2.093998e+07", \
                        "1.227043e+07, 1.341205e+07, 1.504495e+07, 1.696046e+07, 1.909068e+07, 2.272336e+07, 3.138513e+07");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("36517.47, 39616.55, 46880, 64250.31, 105916.8, 205761.6, 444946.6", \
                        "81773.24, 88281.7, 98497.15, 116695.6, 157791.4, 257467.1, 496716.4", \
                        "180088, 196476.5, 221905.7, 257021.6, 306651.8, 404313.3, 642315.6", \
                        "375319.1, 420554.9, 488543.2, 576938.1, 685438, 822266.2, 1057987", \
                        "699328.4, 824760.1, 1013077, 1253224, 1531326, 1847606, 2223462", \
                        "1002921, 1345314, 1863399, 2525570, 3283565, 4105682, 5002460", \
                        "342646.1, 1220026, 2583271, 4375518, 6451407, 8692167, 1.105145e+07");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("336461.1, 504560.5, 907331.6, 1872399, 4184740, 9725287, 2.300089e+07", \
                        "336455.9, 504559.8, 907329, 1872394, 4184791, 9725372, 2.300081e+07", \
                        "336440.3, 504546.5, 907331.2, 1872413, 4184791, 9725320, 2.300076e+07", \
                        "337279, 504549.4, 907178.5, 1872386, 4184766, 9725271, 2.300063e+07", \
                        "523893, 609813.4, 928010.5, 1860828, 4183281, 9725254, 2.300092e+07", \
                        "1636618, 1606996, 1617925, 2059324, 4127744, 9703439, 2.300054e+07", \
                        "4988694, 5016743, 4920970, 4685445, 5229860, 9559963, 2.289993e+07");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("9795.868, 13071.62, 22135.85, 45096.14, 100743.1, 234093, 553536", \
                        "23043.26, 25145.72, 30004.27, 47437.9, 100180, 233862.2, 553541.5", \
                        "62533.52, 66311.95, 72740.22, 81612.45, 113703.5, 232127.2, 552448.9", \
                        "180441.1, 186899.6, 196098.1, 209487.8, 227937.7, 288892.7, 551015", \
                        "527026.1, 539957.7, 555638.2, 572889.2, 597455.1, 637040.1, 757250.1", \
                        "1511997, 1550659, 1589202, 1618497, 1645534, 1688687, 1777612", \
                        "4105202, 4278049, 4456989, 4576367, 4633663, 4675091, 4751032");
                }
            }
            timing () {
                /* index_1 stops at 8057456 (its first 6 of 7 values): the slower input transitions are left out, the model cannot carry cell_fall there (GAPS.md G2, its measured error); related pin max_transition stops there too */
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_6_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("372588.2, 489728.7, 766742.4, 1421703, 2979203, 6699891, 1.560755e+07", \
                        "426806.7, 544011.8, 820493.8, 1475564, 3034124, 6756211, 1.566528e+07", \
                        "587882.8, 705090.9, 981467, 1636015, 3194241, 6917064, 1.582751e+07", \
                        "1053491, 1169742, 1444771, 2097554, 3654261, 7376419, 1.628668e+07", \
                        "2384426, 2497289, 2767977, 3415531, 4964391, 8677799, 1.758487e+07", \
                        "5830155, 6089256, 6497245, 7179375, 8695555, 1.238819e+07, 2.126529e+07");
                }
                cell_fall ("del_1_6_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("40503.52, 43544.88, 50784.55, 68129.13, 109696.5, 209252.6, 447695.9", \
                        "94067.49, 99100.59, 107439.3, 125083.9, 166575.1, 266083, 504577.6", \
                        "213509.1, 227674.7, 250702.3, 280886.4, 327678.3, 426177.5, 664325.1", \
                        "458341.1, 499863.2, 564665.6, 650833.2, 752075.4, 881086.8, 1115487", \
                        "877058.2, 1001901, 1193480, 1440835, 1725554, 2034831, 2391766", \
                        "1243267, 1635054, 2215884, 2943276, 3761489, 4627826, 5529848");
                }
                rise_transition ("del_1_6_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("395338.5, 569442.1, 983935.2, 1972583, 4336139, 9995631, 2.355602e+07", \
                        "395333.2, 569422.9, 983926, 1972582, 4336115, 9995603, 2.355594e+07", \
                        "395310.6, 569404.6, 983901.4, 1972569, 4336140, 9995656, 2.355601e+07", \
                        "395255.2, 569354.6, 983859.4, 1972509, 4336102, 9995619, 2.355585e+07", \
                        "490994.8, 620571.3, 991475.4, 1965642, 4335973, 9995664, 2.35559e+07", \
                        "1291682, 1343334, 1479785, 2114582, 4291691, 9982145, 2.355584e+07");
                }
                fall_transition ("del_1_6_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("8447.533, 12376.64, 21939.78, 45112.34, 100771.9, 234096.4, 553542.6", \
                        "16133.87, 18341.73, 25040.46, 45706.78, 100528.3, 234026, 553538.7", \
                        "45411.91, 50535.45, 57202.75, 67688.66, 105575, 232032.8, 553181.2", \
                        "138250.5, 148321, 160959.7, 175506.9, 193487.8, 259373.1, 546212.6", \
                        "455950.6, 468443.1, 484488.4, 500198.2, 519782, 549304.2, 661734.7", \
                        "1625733, 1597407, 1554961, 1516491, 1496768, 1499157, 1546115");
                }
            }
        }
    }
}
