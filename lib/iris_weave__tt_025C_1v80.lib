library ("iris_weave__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0, "pf");
    revision : 1.0;
    default_cell_leakage_power : 0.0;
    default_fanout_load : 1.0;
    default_inout_pin_cap : 0.0;
    default_input_pin_cap : 0.0;
    default_max_transition : 1.5;
    default_output_pin_cap : 0.0;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    voltage_map("VGND", 0.0);
    voltage_map("VNB", 0.0);
    voltage_map("VPB", 1.8);
    voltage_map("VPWR", 1.8);
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0");
        index_2("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0");
        index_2("1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1.0, 2.0, 3.0");
        index_2("1.0, 2.0, 3.0");
    }
    cell ("c2mff_1") {
        leakage_power () {
            value : 0.07099;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.07166;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.1278;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.06709;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 0.1029;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.1105;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.1013;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.1014;
            when : "CLK&D&Q";
        }
        area : 30.03;
        cell_leakage_power : 0.0942;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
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
        pin ("CLK") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.007919;
            rise_capacitance : 0.007917;
            fall_capacitance : 0.00792;
            clock : "true";
            max_transition : 1.5;
            min_pulse_width_high : 0.2017;
            min_pulse_width_low : 0.2323;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values("0.02177, 0.02131, 0.02072, 0.02033, 0.02017, 0.02029, 0.02097");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values("0.002977, 0.002774, 0.002426, 0.001989, 0.00169, 0.001627, 0.002258");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.001661;
            rise_capacitance : 0.001674;
            fall_capacitance : 0.001648;
            clock : "false";
            max_transition : 1.5;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values("0.01099, 0.01097, 0.01094, 0.01093, 0.01091, 0.0109, 0.01103");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values("0.007076, 0.007025, 0.006978, 0.006947, 0.006897, 0.006887, 0.007072");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.3242, 0.5098, 0.8262", \
                        "0.5, 0.6816, 0.9688", \
                        "0.8691, 1.029, 1.287");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.08203, 0.2012, 0.3086", \
                        "0.01367, 0.1172, 0.1973", \
                        "0.02344, 0.1133, 0.1738");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.2285, -0.4121, -0.6895", \
                        "-0.4199, -0.5898, -0.8398", \
                        "-0.75, -0.9043, -1.135");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.0, -0.07617, -0.08203", \
                        "0.04297, -0.02734, -0.04688", \
                        "0.03125, -0.0332, -0.04492");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            function : "IQ";
            max_capacitance : 0.1;
            power_down_function : "(!VPWR + VGND)";
            internal_power () {
                related_pin : "CLK";
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.01963, 0.01859, 0.01598, 0.009466, -0.006622, -0.04579, -0.1407", \
                        "0.01955, 0.0185, 0.0159, 0.00938, -0.006711, -0.04588, -0.1408", \
                        "0.01933, 0.01828, 0.01567, 0.00914, -0.006955, -0.04613, -0.141", \
                        "0.01894, 0.01789, 0.01527, 0.008736, -0.007363, -0.04654, -0.1415", \
                        "0.0186, 0.01754, 0.01492, 0.008382, -0.00772, -0.0469, -0.1418", \
                        "0.01864, 0.01757, 0.01493, 0.008388, -0.007713, -0.0469, -0.1418", \
                        "0.01948, 0.0184, 0.01575, 0.009199, -0.00689, -0.04607, -0.141");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.02313, 0.02436, 0.02728, 0.03422, 0.05071, 0.09019, 0.1853", \
                        "0.02318, 0.0244, 0.02732, 0.03426, 0.05075, 0.09022, 0.1853", \
                        "0.0232, 0.02442, 0.02733, 0.03426, 0.05075, 0.09022, 0.1853", \
                        "0.0229, 0.02411, 0.02702, 0.03394, 0.05042, 0.0899, 0.185", \
                        "0.02248, 0.0237, 0.0266, 0.03351, 0.04998, 0.08944, 0.1846", \
                        "0.02221, 0.02342, 0.02631, 0.03321, 0.04967, 0.08912, 0.1842", \
                        "0.02196, 0.02316, 0.02606, 0.03295, 0.0494, 0.08884, 0.1839");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.175, 0.1823, 0.1967, 0.2239, 0.2793, 0.4046, 0.7056", \
                        "0.1793, 0.1867, 0.201, 0.2283, 0.2837, 0.409, 0.71", \
                        "0.1892, 0.1966, 0.211, 0.2384, 0.2937, 0.419, 0.72", \
                        "0.2124, 0.2199, 0.2343, 0.2618, 0.3171, 0.4424, 0.7434", \
                        "0.2505, 0.2579, 0.2725, 0.3001, 0.3555, 0.4808, 0.7818", \
                        "0.2977, 0.3053, 0.3199, 0.3476, 0.4031, 0.5283, 0.8293", \
                        "0.3425, 0.3503, 0.3654, 0.3935, 0.4494, 0.5748, 0.8757");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.3351, 0.3448, 0.3661, 0.4152, 0.5316, 0.8105, 1.483", \
                        "0.3399, 0.3495, 0.3709, 0.4199, 0.5363, 0.8153, 1.488", \
                        "0.3504, 0.3601, 0.3815, 0.4304, 0.5467, 0.8256, 1.498", \
                        "0.3719, 0.3817, 0.4031, 0.452, 0.5682, 0.8471, 1.52", \
                        "0.4127, 0.4224, 0.4438, 0.4927, 0.609, 0.8879, 1.561", \
                        "0.4668, 0.4766, 0.498, 0.5469, 0.6632, 0.9421, 1.615", \
                        "0.527, 0.5367, 0.5581, 0.607, 0.7233, 1.002, 1.675");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.02606, 0.03115, 0.04239, 0.06816, 0.1312, 0.2912, 0.6869", \
                        "0.02632, 0.03133, 0.04254, 0.06828, 0.1312, 0.2912, 0.6869", \
                        "0.02763, 0.03267, 0.04365, 0.06907, 0.1316, 0.2913, 0.687", \
                        "0.02748, 0.03285, 0.04395, 0.06907, 0.1316, 0.2913, 0.687", \
                        "0.02808, 0.03318, 0.04423, 0.0696, 0.1318, 0.2913, 0.687", \
                        "0.0282, 0.03364, 0.04465, 0.06958, 0.1319, 0.2913, 0.687", \
                        "0.03012, 0.03529, 0.0462, 0.07098, 0.1326, 0.2915, 0.6867");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.03379, 0.04429, 0.07052, 0.1368, 0.3003, 0.6968, 1.656", \
                        "0.03408, 0.04447, 0.07061, 0.1368, 0.3003, 0.6968, 1.656", \
                        "0.0355, 0.04551, 0.07101, 0.137, 0.3003, 0.6968, 1.656", \
                        "0.03626, 0.0459, 0.07153, 0.1371, 0.3003, 0.6968, 1.656", \
                        "0.03605, 0.04602, 0.07144, 0.137, 0.3003, 0.6968, 1.656", \
                        "0.0362, 0.04592, 0.07149, 0.1371, 0.3004, 0.6968, 1.656", \
                        "0.0359, 0.04599, 0.0714, 0.137, 0.3004, 0.6968, 1.656");
                }
            }
        }
    }
    cell ("cfglat_1") {
        leakage_power () {
            value : 0.02986;
            when : "!D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.02483;
            when : "!D&!GATE&Q";
        }
        leakage_power () {
            value : 0.06048;
            when : "!D&GATE&!Q";
        }
        leakage_power () {
            value : 0.02405;
            when : "D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.01895;
            when : "D&!GATE&Q";
        }
        leakage_power () {
            value : 0.01489;
            when : "D&GATE&Q";
        }
        area : 16.27;
        cell_leakage_power : 0.02884;
        latch ("IQ","IQ_N") {
            enable : "GATE";
            data_in : "D";
        }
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
        pin ("D") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.001152;
            rise_capacitance : 0.001151;
            fall_capacitance : 0.001152;
            clock : "false";
            max_transition : 1.5;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values("0.001989, 0.001985, 0.001982, 0.001983, 0.001983, 0.001984, 0.001985");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values("-0.001974, -0.001978, -0.001981, -0.001983, -0.001983, -0.001983, -0.001982");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.05664, 0.2305, 0.4277", \
                        "0.2813, 0.4824, 0.7344", \
                        "0.7695, 1.113, 1.359");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.0332, 0.1816, 0.2637", \
                        "0.1641, 0.3477, 0.5449", \
                        "0.4785, 1.014, 1.293");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.04297, -0.209, -0.418", \
                        "-0.127, -0.4043, -0.6367", \
                        "-0.1406, -0.4258, -1.09");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.02148, -0.1582, -0.2461", \
                        "0.0332, -0.1406, -0.3164", \
                        "0.1504, -0.06055, -0.3398");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.004309;
            rise_capacitance : 0.004307;
            fall_capacitance : 0.004311;
            clock : "true";
            max_transition : 1.5;
            min_pulse_width_high : 0.06474;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values("0.01457, 0.01422, 0.01386, 0.01373, 0.01381, 0.01411, 0.01502");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values("-0.001171, -0.001397, -0.001761, -0.002035, -0.002329, -0.002255, -0.001417");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            function : "IQ";
            max_capacitance : 0.1;
            power_down_function : "(!VPWR + VGND)";
            internal_power () {
                related_pin : "GATE";
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.02118, 0.02013, 0.01752, 0.01097, -0.005181, -0.04443, -0.1394", \
                        "0.02112, 0.02008, 0.01746, 0.01091, -0.005239, -0.04449, -0.1395", \
                        "0.02083, 0.01979, 0.01717, 0.01061, -0.005539, -0.04479, -0.1398", \
                        "0.02043, 0.01937, 0.01674, 0.01018, -0.005972, -0.04522, -0.1402", \
                        "0.01992, 0.0189, 0.01628, 0.009728, -0.006416, -0.04566, -0.1407", \
                        "0.01979, 0.01873, 0.01609, 0.009527, -0.006606, -0.04584, -0.1408", \
                        "0.02019, 0.01911, 0.01645, 0.009898, -0.006217, -0.04543, -0.1404");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.00322, 0.004437, 0.00734, 0.01424, 0.03066, 0.07004, 0.1651", \
                        "0.003134, 0.00435, 0.007252, 0.01415, 0.03058, 0.06996, 0.165", \
                        "0.003089, 0.004305, 0.007206, 0.0141, 0.03052, 0.0699, 0.1649", \
                        "0.003073, 0.004289, 0.007191, 0.01409, 0.03051, 0.06989, 0.1649", \
                        "0.003066, 0.004287, 0.007192, 0.01409, 0.0305, 0.06988, 0.1649", \
                        "0.003148, 0.004363, 0.007265, 0.01416, 0.03058, 0.06996, 0.165", \
                        "0.003095, 0.00431, 0.007208, 0.0141, 0.03052, 0.0699, 0.165");
                }
            }
            internal_power () {
                related_pin : "D";
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.02015, 0.0191, 0.01648, 0.009934, -0.006216, -0.04547, -0.1405", \
                        "0.02003, 0.01898, 0.01636, 0.009808, -0.006343, -0.04559, -0.1406", \
                        "0.01974, 0.01868, 0.01607, 0.00951, -0.006641, -0.04589, -0.1409", \
                        "0.01935, 0.01829, 0.01566, 0.009092, -0.007053, -0.04629, -0.1413", \
                        "0.01906, 0.01798, 0.01533, 0.008774, -0.007337, -0.04655, -0.1415", \
                        "0.01898, 0.01787, 0.01519, 0.008621, -0.007464, -0.04663, -0.1416", \
                        "0.01943, 0.01829, 0.01555, 0.008942, -0.007146, -0.04628, -0.1412");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.003663, 0.004882, 0.007789, 0.0147, 0.03112, 0.07049, 0.1655", \
                        "0.003558, 0.004776, 0.007682, 0.01459, 0.03101, 0.07039, 0.1654", \
                        "0.003296, 0.004513, 0.007417, 0.01432, 0.03074, 0.07012, 0.1652", \
                        "0.00297, 0.004181, 0.007073, 0.01395, 0.03037, 0.06977, 0.1648", \
                        "0.002794, 0.003991, 0.006855, 0.01371, 0.03012, 0.06955, 0.1647", \
                        "0.00317, 0.004339, 0.007166, 0.01397, 0.03035, 0.0698, 0.165", \
                        "0.004465, 0.005605, 0.008381, 0.01512, 0.03145, 0.07087, 0.1661");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.1576, 0.1651, 0.1798, 0.2078, 0.2639, 0.3896, 0.6906", \
                        "0.1621, 0.1696, 0.1844, 0.2124, 0.2685, 0.3942, 0.6951", \
                        "0.1723, 0.1798, 0.1946, 0.2227, 0.2788, 0.4044, 0.7054", \
                        "0.1939, 0.2015, 0.2163, 0.2444, 0.3006, 0.4262, 0.7271", \
                        "0.228, 0.2356, 0.2502, 0.2783, 0.3345, 0.4602, 0.7611", \
                        "0.2707, 0.2783, 0.2932, 0.3214, 0.3777, 0.5031, 0.804", \
                        "0.3084, 0.3162, 0.3312, 0.3598, 0.4166, 0.5424, 0.8431");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.1786, 0.1881, 0.2094, 0.2588, 0.3752, 0.6539, 1.327", \
                        "0.1833, 0.1928, 0.2142, 0.2635, 0.3799, 0.6587, 1.332", \
                        "0.1949, 0.2045, 0.2258, 0.275, 0.3914, 0.6701, 1.343", \
                        "0.2238, 0.2335, 0.2548, 0.304, 0.4203, 0.6991, 1.372", \
                        "0.268, 0.2776, 0.2989, 0.3481, 0.4644, 0.7431, 1.416", \
                        "0.3134, 0.323, 0.3444, 0.3937, 0.5101, 0.7889, 1.462", \
                        "0.348, 0.3577, 0.3791, 0.4283, 0.5446, 0.8235, 1.496");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.02505, 0.03048, 0.04235, 0.06876, 0.1318, 0.291, 0.6863", \
                        "0.02527, 0.03074, 0.04252, 0.06889, 0.1319, 0.291, 0.6863", \
                        "0.02682, 0.0319, 0.04335, 0.06966, 0.1322, 0.2911, 0.6863", \
                        "0.02652, 0.03189, 0.04362, 0.0698, 0.1322, 0.2911, 0.6863", \
                        "0.02619, 0.03129, 0.04354, 0.06983, 0.1323, 0.2911, 0.6863", \
                        "0.02703, 0.03231, 0.04418, 0.07021, 0.1323, 0.2907, 0.6861", \
                        "0.02826, 0.03369, 0.04517, 0.07085, 0.1331, 0.2912, 0.6857");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.03151, 0.04235, 0.06927, 0.136, 0.2994, 0.6959, 1.655", \
                        "0.03187, 0.0426, 0.06939, 0.1361, 0.2995, 0.6959, 1.655", \
                        "0.03365, 0.0438, 0.07001, 0.1362, 0.2995, 0.6959, 1.655", \
                        "0.03412, 0.04396, 0.07025, 0.1364, 0.2996, 0.6959, 1.655", \
                        "0.03388, 0.04387, 0.07009, 0.1364, 0.2996, 0.696, 1.655", \
                        "0.03411, 0.04434, 0.07016, 0.1365, 0.2997, 0.696, 1.655", \
                        "0.03413, 0.0445, 0.07042, 0.1364, 0.2997, 0.6962, 1.656");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.1504, 0.1582, 0.1734, 0.2017, 0.2581, 0.3838, 0.6847", \
                        "0.1535, 0.1613, 0.1765, 0.2048, 0.2612, 0.3869, 0.6878", \
                        "0.1631, 0.1708, 0.1859, 0.2144, 0.2708, 0.3964, 0.6974", \
                        "0.1898, 0.1977, 0.2127, 0.2412, 0.2975, 0.4232, 0.7241", \
                        "0.2609, 0.2687, 0.284, 0.3128, 0.3694, 0.4952, 0.7962", \
                        "0.3884, 0.3979, 0.4161, 0.449, 0.5099, 0.6379, 0.9388", \
                        "0.59, 0.6024, 0.6256, 0.6653, 0.7339, 0.8664, 1.17");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.1472, 0.1568, 0.1783, 0.2278, 0.3443, 0.623, 1.296", \
                        "0.1481, 0.1577, 0.1792, 0.2286, 0.345, 0.6238, 1.297", \
                        "0.1563, 0.1659, 0.1873, 0.2366, 0.353, 0.6317, 1.305", \
                        "0.1833, 0.193, 0.2144, 0.2635, 0.3798, 0.6587, 1.332", \
                        "0.2455, 0.2554, 0.2771, 0.3263, 0.4426, 0.7217, 1.395", \
                        "0.3396, 0.3507, 0.3734, 0.4231, 0.5403, 0.8199, 1.493", \
                        "0.4378, 0.4538, 0.4825, 0.535, 0.6516, 0.9318, 1.607");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.02608, 0.03163, 0.04347, 0.06956, 0.1322, 0.291, 0.6863", \
                        "0.02626, 0.03183, 0.04364, 0.0697, 0.1322, 0.2911, 0.6863", \
                        "0.0276, 0.03293, 0.04437, 0.07046, 0.1325, 0.2911, 0.6863", \
                        "0.02787, 0.03332, 0.04486, 0.07051, 0.1326, 0.2911, 0.6863", \
                        "0.02908, 0.03425, 0.04566, 0.07121, 0.1329, 0.2912, 0.6863", \
                        "0.037, 0.04282, 0.0549, 0.08081, 0.1407, 0.2945, 0.6865", \
                        "0.05124, 0.05849, 0.0718, 0.09816, 0.1554, 0.3032, 0.6918");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.03195, 0.04275, 0.06958, 0.1362, 0.2995, 0.6959, 1.655", \
                        "0.03221, 0.04293, 0.06965, 0.1362, 0.2995, 0.6959, 1.655", \
                        "0.0337, 0.04376, 0.07002, 0.1363, 0.2996, 0.6959, 1.655", \
                        "0.03438, 0.04431, 0.07053, 0.1365, 0.2996, 0.696, 1.655", \
                        "0.03575, 0.04548, 0.07157, 0.1371, 0.2997, 0.696, 1.655", \
                        "0.0434, 0.05241, 0.07575, 0.1394, 0.3018, 0.6968, 1.655", \
                        "0.06613, 0.07453, 0.09319, 0.147, 0.3032, 0.6993, 1.657");
                }
            }
        }
    }
    cell ("tgff_1") {
        leakage_power () {
            value : 0.04659;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.04633;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.039;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.03897;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 0.05193;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.05124;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.04046;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.04044;
            when : "CLK&D&Q";
        }
        area : 31.28;
        cell_leakage_power : 0.04437;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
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
        pin ("CLK") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.001832;
            rise_capacitance : 0.001832;
            fall_capacitance : 0.001832;
            clock : "true";
            max_transition : 1.5;
            min_pulse_width_high : 0.1915;
            min_pulse_width_low : 0.2337;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values("0.03123, 0.03111, 0.03092, 0.03071, 0.03038, 0.03016, 0.03057");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values("0.02509, 0.02503, 0.02487, 0.0245, 0.02408, 0.02387, 0.02434");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.004897;
            rise_capacitance : 0.004867;
            fall_capacitance : 0.004927;
            clock : "false";
            max_transition : 1.5;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values("0.01321, 0.01318, 0.0131, 0.01294, 0.01286, 0.01286, 0.01306");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values("-0.004281, -0.004326, -0.004443, -0.004573, -0.004625, -0.004419, -0.00381");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.1074, 0.334, 0.748", \
                        "-0.003906, 0.2168, 0.6211", \
                        "-0.01562, 0.2109, 0.5781");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.02734, 0.1191, 0.2949", \
                        "-0.1504, 0.005859, 0.1855", \
                        "-0.2402, -0.06445, 0.1523");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.01367, -0.1328, -0.2441", \
                        "0.05273, -0.1191, -0.2383", \
                        "0.06445, -0.1641, -0.3457");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.08203, 0.2246, 0.6758", \
                        "0.209, 0.2344, 0.5859", \
                        "0.2988, 0.207, 0.4316");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            function : "IQ";
            max_capacitance : 0.1;
            power_down_function : "(!VPWR + VGND)";
            internal_power () {
                related_pin : "CLK";
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.01761, 0.01669, 0.01423, 0.007805, -0.008261, -0.04744, -0.1424", \
                        "0.01772, 0.01676, 0.01426, 0.007809, -0.00826, -0.04744, -0.1424", \
                        "0.01789, 0.01688, 0.01431, 0.007818, -0.008256, -0.04744, -0.1424", \
                        "0.01805, 0.01697, 0.01433, 0.007801, -0.008277, -0.04746, -0.1424", \
                        "0.01806, 0.01695, 0.01427, 0.007722, -0.008358, -0.04754, -0.1425", \
                        "0.01799, 0.01688, 0.0142, 0.007627, -0.008452, -0.04762, -0.1426", \
                        "0.01785, 0.01674, 0.01403, 0.007459, -0.008618, -0.04778, -0.1427");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.02549, 0.02668, 0.02953, 0.03634, 0.05272, 0.09216, 0.1859", \
                        "0.0255, 0.02668, 0.02953, 0.03634, 0.05272, 0.09216, 0.186", \
                        "0.02549, 0.02667, 0.02951, 0.03633, 0.0527, 0.09214, 0.1862", \
                        "0.02548, 0.02665, 0.02949, 0.0363, 0.05268, 0.09212, 0.1865", \
                        "0.02544, 0.02662, 0.02945, 0.03627, 0.05265, 0.09209, 0.1869", \
                        "0.02556, 0.02673, 0.02955, 0.03637, 0.05275, 0.0922, 0.1873", \
                        "0.02583, 0.02701, 0.02985, 0.03667, 0.05305, 0.09248, 0.1877");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.2745, 0.2871, 0.3121, 0.3567, 0.4354, 0.5825, 0.8931", \
                        "0.2792, 0.2919, 0.3168, 0.3614, 0.4402, 0.5873, 0.8979", \
                        "0.2902, 0.3028, 0.3277, 0.3723, 0.4511, 0.5983, 0.9089", \
                        "0.3161, 0.3288, 0.3536, 0.3983, 0.4772, 0.6243, 0.9349", \
                        "0.3656, 0.3783, 0.4031, 0.4478, 0.5267, 0.6739, 0.9845", \
                        "0.4371, 0.4498, 0.4747, 0.5194, 0.5983, 0.7455, 1.056", \
                        "0.5248, 0.5376, 0.5626, 0.6074, 0.6864, 0.8337, 1.144");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.3365, 0.3489, 0.3751, 0.432, 0.5532, 0.8329, 1.497", \
                        "0.3413, 0.3537, 0.3799, 0.4367, 0.558, 0.8376, 1.503", \
                        "0.3522, 0.3647, 0.3909, 0.4476, 0.5689, 0.8485, 1.515", \
                        "0.3777, 0.3902, 0.4165, 0.4732, 0.5944, 0.874, 1.542", \
                        "0.4269, 0.4394, 0.4657, 0.5225, 0.6438, 0.9234, 1.595", \
                        "0.4978, 0.5103, 0.5366, 0.5935, 0.7148, 0.9944, 1.667", \
                        "0.5841, 0.5966, 0.6229, 0.6798, 0.8011, 1.081, 1.754");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.04717, 0.05625, 0.07396, 0.1079, 0.1751, 0.3257, 0.7014", \
                        "0.04727, 0.05635, 0.07403, 0.108, 0.1752, 0.3258, 0.7014", \
                        "0.04789, 0.05685, 0.07445, 0.1083, 0.1755, 0.326, 0.7015", \
                        "0.04822, 0.05694, 0.07464, 0.1085, 0.1757, 0.326, 0.7015", \
                        "0.04802, 0.05724, 0.07473, 0.1086, 0.1757, 0.326, 0.7015", \
                        "0.04842, 0.05754, 0.07495, 0.1087, 0.1758, 0.3261, 0.7015", \
                        "0.04945, 0.05803, 0.07573, 0.1093, 0.176, 0.3262, 0.7015");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.04374, 0.05569, 0.08464, 0.1516, 0.308, 0.6979, 1.657", \
                        "0.04392, 0.05583, 0.08471, 0.1516, 0.308, 0.6979, 1.657", \
                        "0.04512, 0.05673, 0.08526, 0.1519, 0.3081, 0.6979, 1.657", \
                        "0.04566, 0.05723, 0.08548, 0.152, 0.3082, 0.6979, 1.657", \
                        "0.04537, 0.05706, 0.08546, 0.1521, 0.3082, 0.6979, 1.657", \
                        "0.04551, 0.05705, 0.08559, 0.1521, 0.3082, 0.6979, 1.657", \
                        "0.04559, 0.05709, 0.08572, 0.1523, 0.3082, 0.6979, 1.657");
                }
            }
        }
    }
}
