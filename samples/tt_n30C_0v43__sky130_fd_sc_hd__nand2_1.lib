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
            capacitance : 0.001390358;
            rise_capacitance : 0.001390325;
            fall_capacitance : 0.001390391;
            max_transition : 2.27e+07;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.001308557;
            rise_capacitance : 0.001308551;
            fall_capacitance : 0.001308563;
            max_transition : 2.27e+07;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            max_capacitance : 0.09113298;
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
                    values ("297457.7, 411840.2, 682711.8, 1325415, 2857120, 6520811, 1.529524e+07", \
                        "351959.7, 466054, 736349.3, 1378415, 2910832, 6576212, 1.535226e+07", \
                        "513839.8, 627472.8, 897150.5, 1538553, 3070176, 6735725, 1.551292e+07", \
                        "979558.2, 1091998, 1360140, 2000089, 3530133, 7193760, 1.597015e+07", \
                        "2289709, 2409625, 2681120, 3313826, 4840627, 8499510, 1.72707e+07", \
                        "5441569, 5808470, 6319213, 7085427, 8552901, 1.220303e+07, 2.096251e+07", \
                        "1.226991e+07, 1.340281e+07, 1.501795e+07, 1.691554e+07, 1.911196e+07, 2.274373e+07, 3.140483e+07");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("36478.44, 39569.87, 46863.95, 64221.3, 105927.9, 205804, 445099.4", \
                        "81726.9, 88180.25, 98424.04, 116778.7, 157693.5, 257514.8, 496794.7", \
                        "180024.5, 196242.7, 221653, 256453.3, 305409.3, 404626.4, 642524.2", \
                        "375285, 420156.5, 487717.1, 575654.5, 684600.7, 815076.5, 1063801", \
                        "699275, 823778.2, 1010654, 1248491, 1529330, 1849661, 2211811", \
                        "1002783, 1342992, 1856860, 2511655, 3276301, 4115523, 5006410", \
                        "342499.1, 1214528, 2567055, 4334943, 6429380, 8724160, 1.107474e+07");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("336499.9, 504609.5, 907402.2, 1872495, 4184898, 9725537, 2.30012e+07", \
                        "336502.7, 504609.7, 907400.4, 1872493, 4184895, 9725532, 2.300116e+07", \
                        "336500.9, 504612.2, 907404, 1872491, 4184892, 9725541, 2.300121e+07", \
                        "337335.7, 504786.6, 907126.2, 1872487, 4184890, 9725521, 2.300124e+07", \
                        "523712.1, 612770, 922980.8, 1854102, 4184852, 9725532, 2.300127e+07", \
                        "1636762, 1603830, 1634568, 2010439, 4156264, 9692489, 2.30011e+07", \
                        "4988690, 5006297, 4930549, 4799499, 5133441, 9722855, 2.269365e+07");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("9831.255, 13123.79, 22040.01, 45051.66, 100770.2, 234110.5, 553581.4", \
                        "23109.9, 25049.87, 30379.71, 46995.16, 100748.7, 233838.1, 553513", \
                        "62590.09, 66414.5, 72444.3, 83688.83, 113149.7, 235073, 550366.9", \
                        "180438.1, 186855.2, 196107.1, 209130.2, 231345.4, 294095.6, 549771.1", \
                        "527029.4, 539717.6, 555394.1, 573114.9, 596258.6, 640542.6, 782423.3", \
                        "1511961, 1549879, 1587824, 1618446, 1645413, 1687439, 1778177", \
                        "4105158, 4275522, 4449291, 4569950, 4635541, 4672240, 4754009");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("372889.6, 490312.6, 767368.7, 1422370, 2979265, 6699965, 1.560858e+07", \
                        "427000.7, 544454.7, 821512.3, 1476587, 3034241, 6756156, 1.566591e+07", \
                        "588059.7, 705349.6, 982209.8, 1637148, 3194800, 6917127, 1.582772e+07", \
                        "1053856, 1170148, 1445630, 2099133, 3655469, 7376480, 1.628664e+07", \
                        "2384371, 2497665, 2768730, 3417188, 4968870, 8684411, 1.758916e+07", \
                        "5829882, 6087894, 6489799, 7188029, 8698232, 1.239925e+07, 2.128736e+07", \
                        "1.408713e+07, 1.475373e+07, 1.58497e+07, 1.734789e+07, 1.931629e+07, 2.297809e+07, 3.176596e+07");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("40480.27, 43518.73, 50771.19, 68118.21, 109705.8, 209285.2, 447855.6", \
                        "94029.31, 98933.52, 107653.3, 125096, 166514.2, 266170.1, 504840.2", \
                        "213448.7, 227503.3, 250207.9, 281765.4, 326499.4, 426318.6, 664704.7", \
                        "458332.8, 499633.5, 563810.8, 648956.2, 753768.5, 874101.3, 1119726", \
                        "877053.9, 1001151, 1191026, 1435524, 1722638, 2039748, 2381648", \
                        "1243185, 1631744, 2207462, 2926931, 3753485, 4639264, 5530064", \
                        "-130356.6, 1067111, 2838285, 5012798, 7433916, 9985614, 1.250262e+07");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("395347.6, 569381.5, 984013.7, 1972809, 4336063, 9995700, 2.35564e+07", \
                        "395349, 569382.6, 984014.6, 1972809, 4336061, 9995698, 2.355644e+07", \
                        "395345.6, 569382.2, 984015.8, 1972809, 4336062, 9995694, 2.355639e+07", \
                        "395327.6, 569388.5, 984028.3, 1972791, 4336060, 9995695, 2.35564e+07", \
                        "491262.4, 621441.9, 989522.3, 1964675, 4336006, 9995684, 2.355635e+07", \
                        "1291812, 1337239, 1492871, 2088988, 4316277, 9972771, 2.355626e+07", \
                        "3638730, 3821672, 3997363, 4260957, 5115888, 1.002514e+07, 2.331788e+07");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("45400, 127904.1, 360340.3, 1015176, 2860023, 8057456, 2.27e+07");
                    index_2 ("0.0005, 0.00119803, 0.00287056, 0.00687803, 0.0164802, 0.0394875, 0.0946145");
                    values ("8450.945, 12382.08, 21944.95, 45100.78, 100762.5, 234107.3, 553575.3", \
                        "16188.8, 18396.53, 25129.83, 45223.22, 100698, 234019.1, 553550.9", \
                        "45456.06, 50646.46, 56876.56, 68258.79, 105101.1, 233411.8, 552013.8", \
                        "138270.9, 148142.7, 160939.8, 174741.6, 192340.8, 266655.7, 541640.4", \
                        "455962.6, 468335.6, 484050.5, 500740.3, 518804.4, 543289.6, 687461.5", \
                        "1625554, 1597112, 1556630, 1518851, 1496988, 1502601, 1534806", \
                        "5394204, 5326805, 5158337, 4866981, 4548385, 4342256, 4303289");
                }
            }
        }
    }
}
