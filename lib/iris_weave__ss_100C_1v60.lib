library ("iris_weave__ss_100C_1v60") {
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
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6;
        process : 1.0;
        temperature : 100.0;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0;
    nom_temperature : 100.0;
    nom_voltage : 1.6;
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
    voltage_map("VPB", 1.6);
    voltage_map("VPWR", 1.6);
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
            value : 0.08126;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.09586;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.1296;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.07685;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 0.1155;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.1251;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.1239;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.1147;
            when : "CLK&D&Q";
        }
        area : 30.03;
        cell_leakage_power : 0.1078;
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
            capacitance : 0.007845;
            rise_capacitance : 0.007845;
            fall_capacitance : 0.007845;
            clock : "true";
            max_transition : 1.5;
            min_pulse_width_high : 0.3488;
            min_pulse_width_low : 0.3896;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values("0.01741, 0.01719, 0.01683, 0.01646, 0.01619, 0.01606, 0.01612");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values("0.002564, 0.002448, 0.002227, 0.001943, 0.001602, 0.001367, 0.001381");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.001616;
            rise_capacitance : 0.001628;
            fall_capacitance : 0.001604;
            clock : "false";
            max_transition : 1.5;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values("0.008688, 0.008679, 0.008664, 0.00866, 0.008646, 0.00863, 0.008619");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values("0.00573, 0.005701, 0.005663, 0.005645, 0.00562, 0.005591, 0.005604");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.5195, 0.7207, 1.098", \
                        "0.6738, 0.875, 1.238", \
                        "1.096, 1.283, 1.605");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.1582, 0.3301, 0.584", \
                        "0.01758, 0.1934, 0.4219", \
                        "-0.07617, 0.08203, 0.2871");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.3574, -0.5586, -0.9043", \
                        "-0.5371, -0.7383, -1.064", \
                        "-0.9414, -1.121, -1.41");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.001953, -0.1348, -0.2539", \
                        "0.1074, -0.02734, -0.168", \
                        "0.1934, 0.06641, -0.06641");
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
                    values("0.01652, 0.01572, 0.01368, 0.008563, -0.004122, -0.03504, -0.11", \
                        "0.01649, 0.01568, 0.01365, 0.00852, -0.004167, -0.03509, -0.11", \
                        "0.01638, 0.01556, 0.01352, 0.008385, -0.004307, -0.03523, -0.1102", \
                        "0.01616, 0.01533, 0.01328, 0.008134, -0.004566, -0.0355, -0.1105", \
                        "0.0158, 0.01497, 0.01291, 0.007751, -0.004958, -0.0359, -0.1109", \
                        "0.01555, 0.0147, 0.01264, 0.007478, -0.005238, -0.03619, -0.1112", \
                        "0.0156, 0.01475, 0.01267, 0.007498, -0.005217, -0.03617, -0.1112");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.01804, 0.01916, 0.0216, 0.02712, 0.04011, 0.07119, 0.1451", \
                        "0.01819, 0.01926, 0.02167, 0.02718, 0.04017, 0.07124, 0.1452", \
                        "0.01837, 0.0194, 0.02176, 0.02725, 0.04024, 0.07131, 0.1454", \
                        "0.01846, 0.01944, 0.02176, 0.02723, 0.04023, 0.07132, 0.1456", \
                        "0.01825, 0.01922, 0.02152, 0.02698, 0.03999, 0.07111, 0.1457", \
                        "0.01803, 0.01899, 0.02128, 0.02673, 0.03973, 0.07088, 0.1458", \
                        "0.01785, 0.0188, 0.02109, 0.02653, 0.03951, 0.07065, 0.1458");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.31, 0.3212, 0.3436, 0.3871, 0.4774, 0.6853, 1.185", \
                        "0.3142, 0.3255, 0.3479, 0.3913, 0.4816, 0.6895, 1.19", \
                        "0.3242, 0.3355, 0.3579, 0.4014, 0.4916, 0.6995, 1.2", \
                        "0.3491, 0.3604, 0.3829, 0.4264, 0.5166, 0.7245, 1.225", \
                        "0.4081, 0.4195, 0.4419, 0.4854, 0.5756, 0.7835, 1.284", \
                        "0.5135, 0.5249, 0.5475, 0.5912, 0.6816, 0.8896, 1.39", \
                        "0.6712, 0.6829, 0.7057, 0.7498, 0.8405, 1.048, 1.549");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.548, 0.5624, 0.5939, 0.6653, 0.8339, 1.238, 2.202", \
                        "0.5539, 0.5682, 0.5997, 0.6711, 0.8398, 1.244, 2.208", \
                        "0.5667, 0.5811, 0.6126, 0.6839, 0.8525, 1.257, 2.222", \
                        "0.5947, 0.6091, 0.6406, 0.7119, 0.8804, 1.285, 2.252", \
                        "0.6566, 0.671, 0.7025, 0.7738, 0.9424, 1.347, 2.317", \
                        "0.7735, 0.7879, 0.8194, 0.8907, 1.059, 1.463, 2.438", \
                        "0.9496, 0.964, 0.9955, 1.067, 1.235, 1.64, 2.615");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.04154, 0.04982, 0.06837, 0.1116, 0.2189, 0.4901, 1.157", \
                        "0.04173, 0.04998, 0.06849, 0.1117, 0.2189, 0.4901, 1.157", \
                        "0.04272, 0.05071, 0.06916, 0.1121, 0.219, 0.4902, 1.157", \
                        "0.04274, 0.05107, 0.06918, 0.1123, 0.2191, 0.4902, 1.157", \
                        "0.04289, 0.05121, 0.06959, 0.1122, 0.2191, 0.4902, 1.157", \
                        "0.04341, 0.05123, 0.07003, 0.1127, 0.2194, 0.4903, 1.157", \
                        "0.04489, 0.05297, 0.07136, 0.1136, 0.2197, 0.4901, 1.157");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.05213, 0.06726, 0.1046, 0.1989, 0.4325, 1.0, 2.374", \
                        "0.0523, 0.06737, 0.1047, 0.1989, 0.4325, 1.0, 2.374", \
                        "0.05338, 0.0681, 0.105, 0.199, 0.4325, 1.0, 2.374", \
                        "0.05369, 0.06821, 0.1051, 0.1991, 0.4325, 1.0, 2.374", \
                        "0.05362, 0.06836, 0.1051, 0.1991, 0.4325, 1.0, 2.374", \
                        "0.05361, 0.06837, 0.1051, 0.1991, 0.4325, 1.0, 2.374", \
                        "0.05354, 0.06847, 0.1052, 0.1991, 0.4326, 1.0, 2.374");
                }
            }
        }
    }
    cell ("cfglat_1") {
        leakage_power () {
            value : 0.0306;
            when : "!D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.03014;
            when : "!D&!GATE&Q";
        }
        leakage_power () {
            value : 0.04683;
            when : "!D&GATE&!Q";
        }
        leakage_power () {
            value : 0.02491;
            when : "D&!GATE&!Q";
        }
        leakage_power () {
            value : 0.02365;
            when : "D&!GATE&Q";
        }
        leakage_power () {
            value : 0.0175;
            when : "D&GATE&Q";
        }
        area : 16.27;
        cell_leakage_power : 0.02894;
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
            capacitance : 0.001241;
            rise_capacitance : 0.00124;
            fall_capacitance : 0.001242;
            clock : "false";
            max_transition : 1.5;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values("0.001671, 0.001668, 0.001665, 0.001666, 0.001666, 0.001666, 0.001667");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values("-0.001657, -0.001661, -0.001663, -0.001665, -0.001666, -0.001666, -0.001665");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.0957, 0.3164, 0.6172", \
                        "0.3457, 0.5547, 0.918", \
                        "0.9121, 1.158, 1.533");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.06055, 0.2715, 0.5566", \
                        "0.1523, 0.2305, 0.5078", \
                        "0.4258, 0.4922, 0.7598");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.07422, -0.2813, -0.584", \
                        "-0.2227, -0.4785, -0.8027", \
                        "-0.3555, -0.6094, -1.254");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.03906, -0.2383, -0.5215", \
                        "0.01562, -0.1641, -0.4375", \
                        "0.1387, -0.07812, -0.4395");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.004239;
            rise_capacitance : 0.004239;
            fall_capacitance : 0.004239;
            clock : "true";
            max_transition : 1.5;
            min_pulse_width_high : 0.1157;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values("0.01163, 0.01143, 0.01116, 0.01096, 0.01088, 0.01092, 0.01112");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values("-0.0007056, -0.0008423, -0.001068, -0.001357, -0.001618, -0.001795, -0.001725");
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
                    values("0.01702, 0.0162, 0.01414, 0.008963, -0.003801, -0.03482, -0.1099", \
                        "0.01701, 0.01618, 0.01412, 0.00895, -0.003814, -0.03483, -0.1099", \
                        "0.01693, 0.0161, 0.01404, 0.008861, -0.003904, -0.03492, -0.11", \
                        "0.0167, 0.01587, 0.0138, 0.008627, -0.004137, -0.03515, -0.1102", \
                        "0.01631, 0.01548, 0.01341, 0.008231, -0.004529, -0.03554, -0.1106", \
                        "0.016, 0.01517, 0.01308, 0.007906, -0.004846, -0.03585, -0.1109", \
                        "0.01586, 0.01502, 0.01293, 0.007758, -0.004982, -0.03598, -0.111");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.002638, 0.003598, 0.005887, 0.01132, 0.02425, 0.05526, 0.1301", \
                        "0.002586, 0.003547, 0.005836, 0.01127, 0.0242, 0.05521, 0.13", \
                        "0.00252, 0.003481, 0.005771, 0.01121, 0.02414, 0.05516, 0.13", \
                        "0.002501, 0.003463, 0.005753, 0.01119, 0.02413, 0.05517, 0.13", \
                        "0.002518, 0.00348, 0.00577, 0.01121, 0.02415, 0.05522, 0.1301", \
                        "0.002558, 0.003524, 0.005816, 0.01125, 0.0242, 0.05529, 0.1303", \
                        "0.002575, 0.003537, 0.005826, 0.01126, 0.02421, 0.0553, 0.1304");
                }
            }
            internal_power () {
                related_pin : "D";
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.01624, 0.01542, 0.01335, 0.008182, -0.004573, -0.03557, -0.1106", \
                        "0.01619, 0.01536, 0.01329, 0.008121, -0.004635, -0.03563, -0.1107", \
                        "0.01602, 0.01519, 0.01312, 0.007941, -0.004818, -0.03581, -0.1108", \
                        "0.01572, 0.01489, 0.01282, 0.007642, -0.005117, -0.03611, -0.1111", \
                        "0.01548, 0.01465, 0.01256, 0.007381, -0.005371, -0.03637, -0.1114", \
                        "0.01528, 0.01443, 0.01233, 0.007156, -0.005565, -0.03654, -0.1116", \
                        "0.01527, 0.0144, 0.01228, 0.007093, -0.00561, -0.03655, -0.1116");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.002975, 0.003937, 0.006231, 0.01167, 0.02461, 0.05561, 0.1304", \
                        "0.002934, 0.003897, 0.006189, 0.01163, 0.02457, 0.05558, 0.1304", \
                        "0.002801, 0.003763, 0.006055, 0.0115, 0.02444, 0.05546, 0.1303", \
                        "0.00254, 0.003501, 0.005791, 0.01123, 0.02417, 0.05522, 0.1301", \
                        "0.002245, 0.003203, 0.005484, 0.01091, 0.02386, 0.05495, 0.1299", \
                        "0.002104, 0.003052, 0.005319, 0.01073, 0.02368, 0.05481, 0.1299", \
                        "0.002331, 0.003264, 0.005508, 0.0109, 0.02384, 0.05499, 0.1301");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.2588, 0.2703, 0.2932, 0.3376, 0.4288, 0.637, 1.137", \
                        "0.2642, 0.2757, 0.2987, 0.343, 0.4342, 0.6424, 1.143", \
                        "0.2763, 0.2879, 0.3108, 0.3552, 0.4464, 0.6546, 1.155", \
                        "0.3051, 0.3166, 0.3396, 0.384, 0.4751, 0.6833, 1.184", \
                        "0.365, 0.3765, 0.3995, 0.4439, 0.5351, 0.7433, 1.244", \
                        "0.4651, 0.4766, 0.4995, 0.5439, 0.6352, 0.8434, 1.344", \
                        "0.6162, 0.6278, 0.651, 0.6959, 0.7876, 0.9957, 1.496");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.3013, 0.3154, 0.3468, 0.4185, 0.5871, 0.9912, 1.967", \
                        "0.3067, 0.3208, 0.3523, 0.4239, 0.5925, 0.9966, 1.972", \
                        "0.3195, 0.3337, 0.3652, 0.4368, 0.6054, 1.009, 1.985", \
                        "0.3504, 0.3646, 0.3961, 0.4677, 0.6363, 1.04, 2.016", \
                        "0.4222, 0.4365, 0.468, 0.5396, 0.7082, 1.112, 2.088", \
                        "0.5303, 0.5445, 0.5761, 0.6477, 0.8163, 1.22, 2.196", \
                        "0.6777, 0.692, 0.7236, 0.7954, 0.9641, 1.368, 2.344");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.04005, 0.04877, 0.06813, 0.1122, 0.2192, 0.4894, 1.156", \
                        "0.04023, 0.04894, 0.06823, 0.1122, 0.2192, 0.4894, 1.156", \
                        "0.04097, 0.04971, 0.069, 0.1126, 0.2194, 0.4894, 1.156", \
                        "0.04145, 0.05015, 0.06922, 0.1128, 0.2195, 0.4894, 1.156", \
                        "0.04171, 0.04973, 0.06931, 0.1128, 0.2194, 0.4895, 1.156", \
                        "0.04162, 0.05027, 0.06919, 0.113, 0.2195, 0.4895, 1.156", \
                        "0.04243, 0.05133, 0.07013, 0.1139, 0.22, 0.489, 1.155");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.0488, 0.06435, 0.1026, 0.1976, 0.4312, 0.9986, 2.372", \
                        "0.04905, 0.06453, 0.1027, 0.1977, 0.4312, 0.9986, 2.372", \
                        "0.0502, 0.0653, 0.1031, 0.1978, 0.4312, 0.9987, 2.372", \
                        "0.05025, 0.06576, 0.1034, 0.1979, 0.4313, 0.9987, 2.372", \
                        "0.05061, 0.06577, 0.1035, 0.1979, 0.4313, 0.9987, 2.372", \
                        "0.05038, 0.06577, 0.1036, 0.198, 0.4313, 0.9987, 2.372", \
                        "0.05072, 0.06611, 0.1037, 0.1982, 0.4316, 0.9989, 2.372");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.2478, 0.2598, 0.2835, 0.3285, 0.42, 0.6279, 1.127", \
                        "0.2509, 0.2629, 0.2865, 0.3316, 0.4232, 0.6311, 1.13", \
                        "0.2598, 0.2718, 0.2954, 0.3405, 0.4321, 0.64, 1.139", \
                        "0.2872, 0.2991, 0.3227, 0.3678, 0.4593, 0.6674, 1.167", \
                        "0.3627, 0.3746, 0.3982, 0.4433, 0.5349, 0.7431, 1.243", \
                        "0.5382, 0.5508, 0.5756, 0.6221, 0.7145, 0.923, 1.424", \
                        "0.8431, 0.8585, 0.8878, 0.9413, 1.042, 1.255, 1.756");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.2488, 0.2632, 0.2949, 0.3668, 0.5355, 0.9395, 1.915", \
                        "0.2493, 0.2636, 0.2953, 0.3672, 0.5359, 0.9399, 1.916", \
                        "0.2552, 0.2695, 0.3012, 0.373, 0.5417, 0.9457, 1.921", \
                        "0.282, 0.2963, 0.328, 0.3997, 0.5684, 0.9725, 1.948", \
                        "0.3586, 0.373, 0.4045, 0.4761, 0.6448, 1.049, 2.025", \
                        "0.5252, 0.54, 0.5723, 0.6445, 0.8133, 1.218, 2.194", \
                        "0.8023, 0.8191, 0.8534, 0.9268, 1.097, 1.504, 2.48");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.04173, 0.05071, 0.0701, 0.1136, 0.2198, 0.4895, 1.156", \
                        "0.04181, 0.05082, 0.07021, 0.1137, 0.2199, 0.4895, 1.156", \
                        "0.04259, 0.05134, 0.07086, 0.1142, 0.2201, 0.4896, 1.156", \
                        "0.04262, 0.05185, 0.0708, 0.1143, 0.2201, 0.4896, 1.156", \
                        "0.0429, 0.05169, 0.07107, 0.1142, 0.22, 0.4896, 1.156", \
                        "0.04694, 0.05575, 0.07515, 0.1172, 0.2212, 0.4897, 1.156", \
                        "0.06194, 0.07118, 0.09095, 0.134, 0.2358, 0.4976, 1.158");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.04957, 0.0651, 0.1032, 0.198, 0.4313, 0.9986, 2.372", \
                        "0.04974, 0.0652, 0.1033, 0.198, 0.4313, 0.9986, 2.372", \
                        "0.05079, 0.0658, 0.1035, 0.1981, 0.4313, 0.9987, 2.372", \
                        "0.05091, 0.0662, 0.1037, 0.1982, 0.4314, 0.9987, 2.372", \
                        "0.05141, 0.06626, 0.1038, 0.1982, 0.4314, 0.9987, 2.372", \
                        "0.0547, 0.06945, 0.1064, 0.1997, 0.4318, 0.9987, 2.372", \
                        "0.06554, 0.07926, 0.1134, 0.2039, 0.4358, 1.001, 2.372");
                }
            }
        }
    }
    cell ("tgff_1") {
        leakage_power () {
            value : 0.06023;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.05622;
            when : "!CLK&!D&Q";
        }
        leakage_power () {
            value : 0.04431;
            when : "!CLK&D&!Q";
        }
        leakage_power () {
            value : 0.04172;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 0.05923;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.05861;
            when : "CLK&!D&Q";
        }
        leakage_power () {
            value : 0.0497;
            when : "CLK&D&!Q";
        }
        leakage_power () {
            value : 0.06321;
            when : "CLK&D&Q";
        }
        area : 31.28;
        cell_leakage_power : 0.05415;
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
            capacitance : 0.001789;
            rise_capacitance : 0.001789;
            fall_capacitance : 0.001789;
            clock : "true";
            max_transition : 1.5;
            min_pulse_width_high : 0.3211;
            min_pulse_width_low : 0.3721;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values("0.02466, 0.02461, 0.02451, 0.02438, 0.02417, 0.02381, 0.02359");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values("0.02008, 0.02005, 0.01997, 0.01982, 0.01946, 0.01911, 0.01897");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.005029;
            rise_capacitance : 0.00499;
            fall_capacitance : 0.005068;
            clock : "false";
            max_transition : 1.5;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values("0.01076, 0.01074, 0.0107, 0.01061, 0.01051, 0.01046, 0.01048");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    values("-0.003456, -0.003475, -0.003527, -0.003631, -0.003751, -0.00379, -0.003665");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.1719, 0.3945, 0.9141", \
                        "-0.007812, 0.2129, 0.7168", \
                        "-0.127, 0.1035, 0.543");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.04297, 0.1309, 0.5059", \
                        "-0.2305, -0.06055, 0.2949", \
                        "-0.4648, -0.2832, 0.06641");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.02734, -0.1934, -0.3926", \
                        "0.09375, -0.1074, -0.3242", \
                        "0.209, -0.02344, -0.332");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.1484, 0.2441, 0.748", \
                        "0.3379, 0.3262, 0.748", \
                        "0.5684, 0.4355, 0.668");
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
                    values("0.01225, 0.01192, 0.01067, 0.006257, -0.006257, -0.0372, -0.1122", \
                        "0.01254, 0.01215, 0.0108, 0.006282, -0.00626, -0.03721, -0.1122", \
                        "0.0131, 0.01258, 0.01103, 0.006328, -0.006259, -0.03721, -0.1122", \
                        "0.01386, 0.01317, 0.01133, 0.006378, -0.00627, -0.03722, -0.1122", \
                        "0.0144, 0.01356, 0.0115, 0.006374, -0.006317, -0.03727, -0.1123", \
                        "0.01445, 0.01359, 0.01148, 0.006312, -0.006387, -0.03734, -0.1124", \
                        "0.01435, 0.01348, 0.01137, 0.006191, -0.006506, -0.03745, -0.1125");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.01817, 0.02018, 0.02334, 0.02901, 0.04192, 0.07292, 0.1118", \
                        "0.01887, 0.02056, 0.02346, 0.02904, 0.04194, 0.07295, 0.1132", \
                        "0.01977, 0.02106, 0.02361, 0.02908, 0.04198, 0.07298, 0.1161", \
                        "0.02039, 0.02139, 0.02369, 0.02909, 0.04199, 0.07303, 0.122", \
                        "0.02049, 0.02143, 0.02367, 0.02906, 0.04198, 0.07309, 0.132", \
                        "0.02054, 0.02148, 0.02372, 0.0291, 0.04203, 0.07319, 0.1431", \
                        "0.02071, 0.02165, 0.02389, 0.02927, 0.04221, 0.07337, 0.1485");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_fall ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.459, 0.4788, 0.5181, 0.5895, 0.717, 0.9555, 1.467", \
                        "0.4645, 0.4842, 0.5235, 0.595, 0.7224, 0.9609, 1.472", \
                        "0.4771, 0.4968, 0.5361, 0.6076, 0.735, 0.9735, 1.485", \
                        "0.5073, 0.5271, 0.5664, 0.6379, 0.7653, 1.004, 1.515", \
                        "0.5761, 0.5959, 0.6353, 0.7068, 0.8343, 1.073, 1.584", \
                        "0.7077, 0.7275, 0.7668, 0.8383, 0.9659, 1.204, 1.716", \
                        "0.919, 0.9389, 0.9782, 1.05, 1.178, 1.416, 1.928");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.5582, 0.5775, 0.6181, 0.7039, 0.8832, 1.289, 1.817", \
                        "0.5637, 0.5831, 0.6236, 0.7094, 0.8888, 1.295, 1.839", \
                        "0.5763, 0.5957, 0.6363, 0.722, 0.9014, 1.307, 1.888", \
                        "0.606, 0.6254, 0.6659, 0.7517, 0.9311, 1.337, 1.99", \
                        "0.6738, 0.6931, 0.7337, 0.8195, 0.999, 1.405, 2.182", \
                        "0.8055, 0.8249, 0.8655, 0.9515, 1.131, 1.537, 2.446", \
                        "1.017, 1.036, 1.077, 1.163, 1.342, 1.748, 2.718");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.07575, 0.0903, 0.1192, 0.176, 0.2871, 0.538, 1.174", \
                        "0.07579, 0.09034, 0.1193, 0.176, 0.2872, 0.538, 1.174", \
                        "0.07623, 0.09068, 0.1196, 0.1763, 0.2873, 0.5381, 1.174", \
                        "0.07633, 0.09085, 0.1198, 0.1765, 0.2875, 0.5382, 1.174", \
                        "0.07662, 0.09098, 0.1198, 0.1765, 0.2875, 0.5382, 1.174", \
                        "0.07654, 0.09109, 0.12, 0.1767, 0.2876, 0.5382, 1.174", \
                        "0.07729, 0.09182, 0.1205, 0.1771, 0.2878, 0.5384, 1.175");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.5");
                    index_2("0.0005, 0.001209, 0.002924, 0.007071, 0.0171, 0.04135, 0.1");
                    values("0.07051, 0.08852, 0.1307, 0.2273, 0.4491, 1.003, 2.38", \
                        "0.07064, 0.08861, 0.1308, 0.2273, 0.4491, 1.003, 2.379", \
                        "0.07149, 0.08916, 0.1311, 0.2275, 0.4491, 1.003, 2.377", \
                        "0.07175, 0.08947, 0.1313, 0.2276, 0.4492, 1.003, 2.376", \
                        "0.07152, 0.08937, 0.1313, 0.2277, 0.4492, 1.003, 2.375", \
                        "0.0717, 0.08946, 0.1315, 0.2279, 0.4493, 1.003, 2.375", \
                        "0.07172, 0.08955, 0.1315, 0.228, 0.4493, 1.003, 2.375");
                }
            }
        }
    }
}
