/* hilo-corner: sky130_fd_sc_hd__nand2_1 at 0.43 V, -30.0 C (corner tt_n30C_0v43). Tables: the arc's three-region unified logical-effort delay times the ratio measured at each training node, carried in log and joined by cubic splines, all from our own ngspice runs on sky130A tt, fitted 0.4..1.95 V, -40.0..125.0 C. Index grids: inside the shipped corners' supply range, those of the nearest shipped corner file (nearest in supply, then in temperature); below it, the lowest-supply file's, index_2 kept and index_1, max_transition and default_max_transition stretched by s = exp(x^3 / (x^2 + 0.25)), x = ln r, r this corner's delay ratio to that file's supply at this temperature (C*V/I of the inverter's devices from our on-current sweeps). Every written index_1 value is a training one at this very stretch, read, never interpolated; written loads are carried from the training loads by monotone cubics in load. Here: sky130_fd_sc_hd__ss_n40C_1v28.lib, index_1 stretched x4.46e+06. max_capacitance: per output pin, the load at which the output transition first reaches this corner's default_max_transition, over every arc, edge and written input transition of the pin; the largest characterised load if it never does. */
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
    default_max_transition : 2.23e+07;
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
    lu_table_template ("del_1_4_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4");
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
            capacitance : 0.001390421;
            rise_capacitance : 0.001390324;
            fall_capacitance : 0.001390518;
            max_transition : 2.23e+07;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.001308634;
            rise_capacitance : 0.001308551;
            fall_capacitance : 0.001308717;
            max_transition : 7915474;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            max_capacitance : 0.08950856;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            power_down_function : "(!VPWR + VGND)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("44600, 125650.2, 353990.6, 997287.2, 2809626, 7915474, 2.23e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("296617.8, 410363.4, 681343.9, 1324346, 2856414, 6519905, 1.529353e+07", \
                        "350311.3, 464190.6, 733818.8, 1375991, 2908982, 6574377, 1.53498e+07", \
                        "509508.4, 623011, 892142.1, 1533197, 3065137, 6731080, 1.550851e+07", \
                        "967530, 1079860, 1347509, 1986815, 3516978, 7181512, 1.595843e+07", \
                        "2257815, 2378257, 2644711, 3279030, 4802605, 8459109, 1.723338e+07", \
                        "5369017, 5732776, 6245688, 6963047, 8460278, 1.209848e+07, 2.084671e+07", \
                        "1.211745e+07, 1.324078e+07, 1.484511e+07, 1.672617e+07, 1.883264e+07, 2.245564e+07, 3.112154e+07");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("44600, 125650.2, 353990.6, 997287.2, 2809626, 7915474, 2.23e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("36039.67, 39137.39, 46399.25, 63770.81, 105438.2, 205281.3, 444468.4", \
                        "80738.28, 87161.14, 97225.83, 115358.9, 156468.9, 256155.9, 495410.1", \
                        "177889.6, 194018.8, 219087.2, 253691.7, 302964.2, 400544.2, 638617.6", \
                        "371201.7, 415706.2, 482606.1, 569653.9, 676584.6, 812134.1, 1047306", \
                        "692656.8, 816746.8, 1002127, 1238385, 1512172, 1823879, 2195691", \
                        "1000184, 1337550, 1848072, 2499819, 3245674, 4054928, 4938513", \
                        "371472.4, 1234901, 2578674, 4341171, 6386238, 8594587, 1.091658e+07");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("44600, 125650.2, 353990.6, 997287.2, 2809626, 7915474, 2.23e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("336460.5, 504558.3, 907331.4, 1872397, 4184741, 9725276, 2.30008e+07", \
                        "336450.3, 504563.5, 907338.6, 1872396, 4184737, 9725271, 2.300085e+07", \
                        "336438.5, 504550.9, 907327.5, 1872415, 4184809, 9725390, 2.300092e+07", \
                        "337131.4, 504520.7, 907178.6, 1872377, 4184763, 9725272, 2.30007e+07", \
                        "516628.1, 604739.1, 926269.6, 1861068, 4183483, 9725255, 2.300077e+07", \
                        "1606671, 1578270, 1593758, 2048949, 4127339, 9704953, 2.300081e+07", \
                        "4906508, 4930101, 4833785, 4609654, 5174472, 9556488, 2.29053e+07");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("44600, 125650.2, 353990.6, 997287.2, 2809626, 7915474, 2.23e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("9714.031, 13020.04, 22119.42, 45098.24, 100744.7, 234093.3, 553539.5", \
                        "22700.44, 24765.84, 29699.11, 47308.41, 100188, 233875.5, 553537.4", \
                        "61510.32, 65277, 71646.03, 80579.73, 113050.1, 232103.6, 552500.1", \
                        "177423, 183799, 192920.3, 206283.8, 224788.6, 286380.6, 550677.2", \
                        "518202.2, 530961.7, 546478.8, 563627.7, 588193.4, 627800.4, 748890", \
                        "1487378, 1525268, 1563039, 1592053, 1618943, 1662152, 1751228", \
                        "4043122, 4212005, 4386312, 4502338, 4558310, 4599560, 4676231");
                }
            }
            timing () {
                /* index_1 stops at 7915474 (its first 6 of 7 values): the slower input transitions are left out, the model cannot carry cell_fall there (GAPS.md G2, its measured error); related pin max_transition stops there too */
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_6_7") {
                    index_1 ("44600, 125650.2, 353990.6, 997287.2, 2809626, 7915474");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("372102.2, 488941.4, 766166.5, 1421355, 2978817, 6699315, 1.560673e+07", \
                        "425396.4, 542665.2, 819165.3, 1474191, 3032715, 6754723, 1.566358e+07", \
                        "583749.3, 700973.5, 977354.7, 1631877, 3190087, 6912957, 1.582345e+07", \
                        "1041679, 1157920, 1432977, 2085867, 3642643, 7364754, 1.627507e+07", \
                        "2350719, 2463699, 2734468, 3382157, 4931021, 8644427, 1.755207e+07", \
                        "5748621, 6003536, 6405131, 7084288, 8600750, 1.229426e+07, 2.117163e+07");
                }
                cell_fall ("del_1_6_7") {
                    index_1 ("44600, 125650.2, 353990.6, 997287.2, 2809626, 7915474");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("39980.32, 43018.64, 50256.99, 67601.92, 109169.3, 208724.3, 447169.3", \
                        "92824.72, 97766.52, 106031.8, 123642.3, 165132, 264643.9, 503146.5", \
                        "210803.4, 224749.4, 247420.8, 277103.5, 323601.8, 422114.7, 660266.6", \
                        "453099.8, 493919.7, 557632, 642414.1, 741937.7, 869741.7, 1104023", \
                        "869313.4, 991949.7, 1180194, 1423389, 1703490, 2007673, 2360494", \
                        "1241212, 1626309, 2197716, 2912841, 3717255, 4569391, 5456704");
                }
                rise_transition ("del_1_6_7") {
                    index_1 ("44600, 125650.2, 353990.6, 997287.2, 2809626, 7915474");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("395338.5, 569443.8, 983942.7, 1972588, 4336157, 9995620, 2.355582e+07", \
                        "395335.7, 569426.2, 983926.2, 1972574, 4336131, 9995611, 2.35558e+07", \
                        "395310.6, 569396.8, 983917.2, 1972591, 4336127, 9995533, 2.355576e+07", \
                        "395236.6, 569358, 983871.7, 1972509, 4336079, 9995663, 2.355601e+07", \
                        "486671.4, 617367.2, 990709.3, 1966065, 4335939, 9995608, 2.355579e+07", \
                        "1270030, 1321159, 1462001, 2106202, 4291246, 9983467, 2.355574e+07");
                }
                fall_transition ("del_1_6_7") {
                    index_1 ("44600, 125650.2, 353990.6, 997287.2, 2809626, 7915474");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("8429.677, 12366.69, 21936.58, 45111.93, 100772, 234096.3, 553543.7", \
                        "15866.99, 18097.16, 24879.56, 45659.62, 100540.6, 234029.9, 553535.5", \
                        "44656.26, 49730.49, 56273.12, 66891.6, 105256.1, 232125.2, 553203.6", \
                        "135759.9, 145742.1, 158264.3, 172681.4, 190895.3, 257876.7, 546399.5", \
                        "447168.2, 459748.3, 475905.2, 491718.3, 511415.7, 541472.8, 656268.3", \
                        "1593650, 1566538, 1525981, 1489575, 1471499, 1474634, 1523440");
                }
            }
        }
    }
}
