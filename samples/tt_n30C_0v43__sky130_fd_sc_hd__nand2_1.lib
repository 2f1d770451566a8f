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
            rise_capacitance : 0.001390325;
            fall_capacitance : 0.001390397;
            max_transition : 2.27e+07;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.001308559;
            rise_capacitance : 0.00130855;
            fall_capacitance : 0.001308568;
            max_transition : 2.27e+07;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            max_capacitance : 0.0911329;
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
                    values ("295067.5, 409509.7, 680320.2, 1322804, 2854701, 6518388, 1.529287e+07", \
                        "351521.5, 465610.3, 735886.7, 1377969, 2910642, 6575937, 1.535188e+07", \
                        "512908.4, 626549.6, 896233.3, 1537626, 3069219, 6734975, 1.551235e+07", \
                        "979654.5, 1090926, 1358060, 1998009, 3528057, 7191546, 1.596793e+07", \
                        "2276502, 2403910, 2681465, 3313471, 4836680, 8494895, 1.726643e+07", \
                        "5426755, 5795645, 6300379, 7062724, 8559822, 1.220269e+07, 2.095613e+07", \
                        "1.234808e+07, 1.344912e+07, 1.506256e+07, 1.697231e+07, 1.915629e+07, 2.292233e+07, 3.166088e+07");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("35527.2, 38656.92, 45637.06, 62167.97, 103689.6, 203593.4, 442889", \
                        "81548.31, 87851.85, 97999.28, 116385.4, 157497.3, 257235.8, 496504.4", \
                        "179669.2, 195813.7, 221192.5, 255819, 304177.6, 403950.5, 642344.6", \
                        "375335.2, 419812.7, 486904, 574511.5, 683366.9, 813144.1, 1062481", \
                        "709435.6, 829703.3, 1012291, 1247311, 1526899, 1846610, 2209166", \
                        "932309.8, 1309729, 1863794, 2534529, 3276353, 4110783, 4998519", \
                        "333992.7, 1156628, 2447394, 4197884, 6372374, 8706021, 1.108932e+07");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("336503.1, 504609.8, 907399.8, 1872492, 4184896, 9725527, 2.300122e+07", \
                        "336505.4, 504610.4, 907400.4, 1872495, 4184891, 9725528, 2.30012e+07", \
                        "336495.8, 504607.3, 907402.2, 1872496, 4184897, 9725524, 2.300124e+07", \
                        "342704.7, 507397.2, 907142.4, 1872116, 4184894, 9725526, 2.300124e+07", \
                        "521250.6, 614312.7, 931546.3, 1866958, 4183957, 9724526, 2.300119e+07", \
                        "1629140, 1572454, 1609816, 2047582, 4201644, 9704566, 2.299057e+07", \
                        "4980368, 5023549, 4937552, 4784411, 5243814, 9878265, 2.278948e+07");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("9537.57, 13008.27, 22092.05, 45096.7, 100772.8, 234112.1, 553505.6", \
                        "22864.6, 24435.23, 29664.72, 47116.73, 100919.1, 233899.3, 553447.9", \
                        "62379.03, 66379.4, 71650.74, 81596.11, 113080.9, 235597.6, 551014", \
                        "180012.6, 186368.5, 195902.6, 208149.1, 225942.2, 292323.1, 552265.7", \
                        "526221, 538873.4, 554485.9, 572547.3, 595968.8, 628022.6, 767152", \
                        "1509689, 1548217, 1586679, 1617495, 1644531, 1690016, 1759343", \
                        "4123711, 4299204, 4482988, 4615683, 4691330, 4732104, 4824876");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("370500.9, 487962.1, 764957, 1419786, 2976892, 6697545, 1.560614e+07", \
                        "426577.9, 544046.5, 821103.4, 1476183, 3034015, 6755884, 1.566555e+07", \
                        "587143, 704442, 981318.9, 1636273, 3193903, 6916364, 1.582707e+07", \
                        "1052771, 1168467, 1443512, 2097174, 3653440, 7374320, 1.628442e+07", \
                        "2372491, 2495009, 2771566, 3414626, 4965058, 8679950, 1.75849e+07", \
                        "5819999, 6069482, 6471341, 7180655, 8701011, 1.239702e+07, 2.128191e+07", \
                        "1.420044e+07, 1.486921e+07, 1.596448e+07, 1.745492e+07, 1.941436e+07, 2.316919e+07, 3.201192e+07");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("39472.21, 42234.17, 48981.92, 65713.91, 107320.2, 206908.7, 445443.7", \
                        "93660.74, 98227.76, 107004.1, 124987.1, 166211.5, 265845.3, 504502.4", \
                        "213014.1, 227118.5, 249407.3, 280554.9, 326050.9, 425751, 663993.6", \
                        "458696.9, 499360.3, 562999.7, 647439.5, 750985.9, 873079.6, 1119194", \
                        "887676.6, 1012905, 1197828, 1434471, 1719806, 2031580, 2378688", \
                        "1143702, 1546629, 2205884, 2996014, 3756635, 4635425, 5511861", \
                        "-194667.2, 976436.5, 2576022, 4640964, 7337303, 9961981, 1.252609e+07");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("395348.6, 569382.1, 984013.9, 1972808, 4336055, 9995700, 2.355637e+07", \
                        "395349.5, 569383.1, 984014.8, 1972809, 4336062, 9995700, 2.355641e+07", \
                        "395350.2, 569382.8, 984014.7, 1972811, 4336061, 9995693, 2.355638e+07", \
                        "397764.4, 570273.7, 983690.3, 1972725, 4336061, 9995696, 2.355642e+07", \
                        "492122.9, 625588, 997191.8, 1971712, 4335467, 9995069, 2.355646e+07", \
                        "1273624, 1309587, 1467682, 2113333, 4350426, 9981849, 2.354836e+07", \
                        "3658725, 3849414, 3980962, 4187315, 5193381, 1.014548e+07, 2.339482e+07");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("8510.334, 12419.16, 21961.93, 45112.77, 100755.7, 234108.8, 553511.9", \
                        "15529.84, 17987.9, 25127.86, 45584.57, 100768.4, 234023.9, 553494.5", \
                        "45479.91, 50587.02, 56016.98, 66322.06, 105710.3, 233961.4, 552290.7", \
                        "138055.1, 147684.9, 160843.6, 173579.4, 186442.4, 265782.5, 545432.7", \
                        "457996.1, 469640.4, 484108.4, 500272.4, 518717.3, 534485.9, 676399.6", \
                        "1630058, 1600925, 1561048, 1522313, 1496624, 1503976, 1529670", \
                        "5361685, 5327956, 5206982, 4946494, 4642994, 4420900, 4376768");
                }
            }
        }
    }
}
