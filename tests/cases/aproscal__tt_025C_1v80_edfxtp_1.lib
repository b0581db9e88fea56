library ("aproscal__tt_025C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    delay_model : table_lookup;
    bus_naming_style : "%s[%d]";
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_arc_mode : "worst_edges";
    default_constraint_arc_mode : "worst";
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    driver_model : "ramp";
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    min_pulse_width_mode : "max";
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    simulation : "true";
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    switching_power_split_model : "true";
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
        tree_type : "balanced_tree";
    }
    voltage_map ("VSS", 0);
    voltage_map ("KAPWR", 1.8);
    voltage_map ("LOWLVPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPWRIN", 1.8);
    power_lut_template ("power_inputs_1") {
        variable_1 : input_transition_time;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : related_pin_transition;
        index_1 ("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : input_net_transition;
        variable_2 : normalized_voltage;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__edfxtp_1") {
        area : 30.0288;
        cell_footprint : "sky130_fd_sc_hd__edfxtp";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&DE) | (IQ&!DE)";
        }
        leakage_power () {
            when : "!CLK&!D&!DE&!Q";
            value : 0.058225194;
        }
        leakage_power () {
            when : "!CLK&!D&!DE&Q";
            value : 0.065863665;
        }
        leakage_power () {
            when : "!CLK&!D&DE&!Q";
            value : 0.060752592;
        }
        leakage_power () {
            when : "!CLK&!D&DE&Q";
            value : 0.064393398;
        }
        leakage_power () {
            when : "!CLK&D&!DE&!Q";
            value : 0.063186606;
        }
        leakage_power () {
            when : "!CLK&D&!DE&Q";
            value : 0.0635494518;
        }
        leakage_power () {
            when : "!CLK&D&DE&!Q";
            value : 0.069743556;
        }
        leakage_power () {
            when : "!CLK&D&DE&Q";
            value : 0.066077766;
        }
        leakage_power () {
            when : "CLK&!D&!DE&!Q";
            value : 0.063260316;
        }
        leakage_power () {
            when : "CLK&!D&!DE&Q";
            value : 0.0746922204;
        }
        leakage_power () {
            when : "CLK&!D&DE&!Q";
            value : 0.06578811;
        }
        leakage_power () {
            when : "CLK&!D&DE&Q";
            value : 0.070833042;
        }
        leakage_power () {
            when : "CLK&D&!DE&!Q";
            value : 0.068223438;
        }
        leakage_power () {
            when : "CLK&D&!DE&Q";
            value : 0.072378873;
        }
        leakage_power () {
            when : "CLK&D&DE&!Q";
            value : 0.077295294;
        }
        leakage_power () {
            when : "CLK&D&DE&Q";
            value : 0.0749062926;
        }
        cell_leakage_power : 0.06744811342;
        pin ("CLK") {
            direction : "input";
            clock : "true";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.001330413889;
            rise_capacitance : 0.001329811111;
            fall_capacitance : 0.001331016667;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.2003092448, 0.1959635417, 0.1893310547");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.1271484375, 0.3639322917, 0.6837158203");
                }
            }
            internal_power () {
                related_pg_pin : "VPWR";
                when : "!D&DE";
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.007006345542, 0.006861840498, 0.00665236854, 0.006469703262, 0.006407305139, 0.006663295022, 0.007676653223");
                }
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.01061188105, 0.01047582266, 0.01033215955, 0.01021324325, 0.01018358735, 0.01044810806, 0.01136984251");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.001328486111;
            rise_capacitance : 0.001325811111;
            fall_capacitance : 0.001331161111;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.07223307292, 0.1848190308, 0.2509328206", \
                        "0.05181884766, 0.1519063314, 0.2075754801", \
                        "0.09328816732, 0.1900278727, 0.2411193848");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1687174479, 0.3589675903, 0.6192815145", \
                        "0.0991317749, 0.2896931966, 0.5535685221", \
                        "0.09911549886, 0.287302653, 0.5492706299");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.03885091146, -0.1544677734, -0.1991861979", \
                        "-0.03703613281, -0.1311848958, -0.1787923177", \
                        "-0.07576802572, -0.1682128906, -0.216796875");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.1044433594, -0.2881591797, -0.5202880859", \
                        "-0.05419921875, -0.2428385417, -0.4940592448", \
                        "-0.04979654948, -0.2377726237, -0.4954833984");
                }
            }
            internal_power () {
                related_pg_pin : "VPWR";
                when : "CLK&DE";
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.0012038274, 0.001023237, 0.00085899366, 0.00075370302, 0.00077613948, 0.0010894158, 0.0020692782");
                }
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.004874553, 0.0047096514, 0.0045521658, 0.0044707302, 0.004509711, 0.004776444, 0.005600619");
                }
            }
        }
        pin ("DE") {
            direction : "input";
            clock : "false";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002491366667;
            rise_capacitance : 0.002487183333;
            fall_capacitance : 0.00249555;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1909342448, 0.2410705566, 0.2398915609", \
                        "0.1220947266, 0.1715901693, 0.2045237223", \
                        "0.1227315267, 0.1862131755, 0.2427215576");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.1369791667, 0.3099594116, 0.5511937459", \
                        "0.08171691895, 0.2505544027, 0.4963480632", \
                        "0.1181310018, 0.2667032878, 0.4899902344");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.0666015625, -0.1635009766, -0.1955373128", \
                        "-0.0505859375, -0.1430664063, -0.1322428385", \
                        "-0.08585611979, -0.1356811523, -0.1237792969");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.08527018229, -0.2466064453, -0.4155436198", \
                        "-0.06865234375, -0.2273763021, -0.3954060872", \
                        "-0.06138712565, -0.235921224, -0.4324951172");
                }
            }
            internal_power () {
                related_pg_pin : "VPWR";
                when : "CLK&!D";
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("-0.00092403504, -0.0010557486, -0.0012379455, -0.0013417569, -0.00130679622, -0.00095499666, 0.00016989426");
                }
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.0071103933, 0.00692383482, 0.00681130008, 0.00677318796, 0.00686386026, 0.00721757304, 0.008257005");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VPWR + VGND)";
            max_capacitance : 0.171214;
            max_transition : 1.503154;
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
                    values ("0.1414173, 0.1507617, 0.1707359, 0.2166293, 0.3305928, 0.627634, 1.411753", \
                        "0.1460745, 0.1554207, 0.1753942, 0.2212884, 0.3352411, 0.6323325, 1.416594", \
                        "0.156973, 0.166319, 0.1862933, 0.2321861, 0.3461452, 0.6431794, 1.427279", \
                        "0.1771083, 0.1864551, 0.2064297, 0.2523251, 0.3662896, 0.6635217, 1.447425", \
                        "0.2037901, 0.2131371, 0.2331116, 0.279008, 0.3929856, 0.6902271, 1.474326", \
                        "0.2329074, 0.242257, 0.2622358, 0.3081376, 0.4221262, 0.7193688, 1.503412", \
                        "0.2467477, 0.2561107, 0.2760982, 0.3220055, 0.4360151, 0.733265, 1.517162");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
                    values ("0.01896634, 0.02760728, 0.04937534, 0.1080215, 0.265532, 0.6872624, 1.804199", \
                        "0.01897676, 0.02762088, 0.04938176, 0.1080363, 0.2655249, 0.6872684, 1.804851", \
                        "0.01897244, 0.0276118, 0.04939076, 0.1080151, 0.2655194, 0.6872556, 1.804301", \
                        "0.01897365, 0.02762005, 0.04939576, 0.108007, 0.2655266, 0.6872165, 1.804573", \
                        "0.01898279, 0.02762438, 0.04937617, 0.108006, 0.2655152, 0.6870209, 1.804553", \
                        "0.01899881, 0.02763296, 0.04939274, 0.1080023, 0.2654296, 0.6870394, 1.804272", \
                        "0.01904243, 0.02768403, 0.04942193, 0.1080257, 0.2655228, 0.6871198, 1.804063");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
                    values ("0.2164511, 0.2298949, 0.2541773, 0.2958791, 0.3672307, 0.5097822, 0.8546018", \
                        "0.2209192, 0.234358, 0.2586305, 0.3003305, 0.3716769, 0.5142329, 0.8590803", \
                        "0.2304516, 0.2438552, 0.268113, 0.3097967, 0.3811442, 0.5236916, 0.8685051", \
                        "0.2486252, 0.2620167, 0.2862537, 0.3279087, 0.3992472, 0.5417815, 0.8865469", \
                        "0.2745479, 0.2879398, 0.3121585, 0.353793, 0.4251084, 0.5676608, 0.9125017", \
                        "0.3044804, 0.3178922, 0.3421377, 0.383779, 0.4551212, 0.5977046, 0.9425217", \
                        "0.325651, 0.3390802, 0.3633127, 0.4049359, 0.4762915, 0.6189253, 0.9637237");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
                    values ("0.03518488, 0.04296084, 0.0574938, 0.08495267, 0.142913, 0.2973465, 0.7352053", \
                        "0.035181, 0.04295501, 0.0574952, 0.08495181, 0.1429141, 0.2973563, 0.735078", \
                        "0.03518103, 0.04295723, 0.05748454, 0.08494312, 0.1429129, 0.297347, 0.7351303", \
                        "0.03518159, 0.04295327, 0.0574807, 0.08494241, 0.1429112, 0.2973543, 0.734996", \
                        "0.03520225, 0.04296762, 0.05748853, 0.08495609, 0.1429146, 0.2973408, 0.7351458", \
                        "0.0352543, 0.04304039, 0.05759084, 0.08505259, 0.1429867, 0.2974065, 0.7350756", \
                        "0.03532894, 0.04311953, 0.05768794, 0.08516142, 0.1430614, 0.2974508, 0.7350365");
                }
            }
            internal_power () {
                related_pin : "CLK";
                related_pg_pin : "VPWR";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
                    values ("0.0213471774, 0.0227671506, 0.026461251, 0.036036234, 0.0609447096, 0.126342918, 0.2989165158", \
                        "0.02124909, 0.0226683828, 0.026361846, 0.035935335, 0.0608423256, 0.1262466072, 0.2988310068", \
                        "0.0210757104, 0.0224944686, 0.0261860976, 0.035747505, 0.0606616452, 0.12605634, 0.298669068", \
                        "0.0209133846, 0.0223308954, 0.0260086554, 0.0355877496, 0.0604886292, 0.125879463, 0.2984784156", \
                        "0.0208872072, 0.0223031052, 0.0259920342, 0.0355541508, 0.0604501884, 0.125834085, 0.2984168016", \
                        "0.0211595724, 0.0225750582, 0.0262643904, 0.0358208586, 0.0607150944, 0.1260884466, 0.2986687782", \
                        "0.0221634054, 0.0235777248, 0.0272615418, 0.0368180712, 0.0617122494, 0.12708279, 0.2996412156");
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132251, 0.00349805, 0.00925239, 0.0244727, 0.0647307, 0.171214");
                    values ("0.0203113566, 0.018974529, 0.0155356938, 0.0064473336, -0.0179130384, -0.0829487808, -0.2553349968", \
                        "0.02023155, 0.0188874936, 0.015443388, 0.0063617814, -0.0180089478, -0.0830363454, -0.255432024", \
                        "0.0200151144, 0.0186660378, 0.0152167374, 0.0061319916, -0.018237672, -0.083273238, -0.255667203", \
                        "0.0197605692, 0.0183993534, 0.0149546052, 0.005866929, -0.0185127246, -0.0835420626, -0.2559430368", \
                        "0.0196325604, 0.0182797506, 0.014825187, 0.0057218544, -0.018655911, -0.0836907318, -0.2560915224", \
                        "0.0198468378, 0.0184935078, 0.0150355026, 0.0059280264, -0.0184630104, -0.0835024842, -0.2559019428", \
                        "0.0208571346, 0.0194998212, 0.0160327098, 0.0069056622, -0.0174900996, -0.0825233022, -0.2549223576");
                }
            }
        }
    }
}
