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
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192;
        cell_footprint : "sky130_fd_sc_hd__dfxtp";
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
            next_state : "D";
        }
        leakage_power () {
            when : "!CLK&!D&!Q";
            value : 0.06024195;
        }
        leakage_power () {
            when : "!CLK&!D&Q";
            value : 0.056573748;
        }
        leakage_power () {
            when : "!CLK&D&!Q";
            value : 0.0618527538;
        }
        leakage_power () {
            when : "!CLK&D&Q";
            value : 0.058027842;
        }
        leakage_power () {
            when : "CLK&!D&!Q";
            value : 0.056450754;
        }
        leakage_power () {
            when : "CLK&!D&Q";
            value : 0.053852958;
        }
        leakage_power () {
            when : "CLK&D&!Q";
            value : 0.064572552;
        }
        leakage_power () {
            when : "CLK&D&Q";
            value : 0.061820694;
        }
        cell_leakage_power : 0.05917415647;
        pin ("CLK") {
            direction : "input";
            clock : "true";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.001331163889;
            rise_capacitance : 0.001331166667;
            fall_capacitance : 0.001331161111;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.09182942708, 0.1570638021, 0.1322021484");
                }
                fall_constraint ("constraint_3_0_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.117561849, 0.34765625, 0.6569824219");
                }
            }
            internal_power () {
                related_pg_pin : "VPWR";
                when : "!D";
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00673508322, 0.00665098272, 0.006441363, 0.0062558154, 0.00619900344, 0.00644096574, 0.00743350392");
                }
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.01068114618, 0.01049295906, 0.0103618737, 0.01025198856, 0.01023033852, 0.01049921262, 0.01143633816");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.001090452778;
            rise_capacitance : 0.001090172222;
            fall_capacitance : 0.001090733333;
            max_transition : 1.5;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.03605143229, 0.1200912476, 0.1463475545", \
                        "0.009283447266, 0.07614644368, 0.08893839518", \
                        "0.04329579671, 0.1053415934, 0.1145477295");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.08302408854, 0.2866882324, 0.5468999227", \
                        "0.01560211182, 0.2164510091, 0.4814707438", \
                        "0.005571492513, 0.2041422526, 0.4696960449");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.0181640625, -0.08762207031, -0.08929036458", \
                        "-0.002709960937, -0.06363932292, -0.06585693359", \
                        "-0.0429280599, -0.1012980143, -0.1040039062");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.03733723958, -0.2267333984, -0.450100708", \
                        "0.02619628906, -0.1665039063, -0.4128621419", \
                        "0.03412780762, -0.1563110352, -0.4064941406");
                }
            }
            internal_power () {
                related_pg_pin : "VPWR";
                when : "CLK";
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("-0.0004019058, -0.0005002092, -0.000591552, -0.0006081264, -0.0005226876, -0.0002018502, 0.0006903684");
                }
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.002770083, 0.0026991558, 0.0026650584, 0.0026777754, 0.002768256, 0.0030483846, 0.0038502126");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            power_down_function : "(!VPWR + VGND)";
            max_capacitance : 0.162058;
            max_transition : 1.497951;
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.1680552, 0.1754774, 0.1925403, 0.2348185, 0.3432761, 0.6254405, 1.363239", \
                        "0.1727138, 0.1801356, 0.1971995, 0.2394896, 0.3479279, 0.6301244, 1.367697", \
                        "0.18342, 0.1908418, 0.2079007, 0.2502013, 0.3586347, 0.640825, 1.378586", \
                        "0.2039344, 0.2113556, 0.22842, 0.2707149, 0.3791562, 0.6613008, 1.398915", \
                        "0.2320917, 0.2395145, 0.2565792, 0.298869, 0.4073186, 0.6894888, 1.427024", \
                        "0.2643112, 0.2717339, 0.288797, 0.3310717, 0.4395178, 0.7216898, 1.45934", \
                        "0.2864302, 0.2938586, 0.3109161, 0.3531981, 0.4616354, 0.7437405, 1.481529");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.01470546, 0.02248756, 0.04368303, 0.1014408, 0.254291, 0.6553789, 1.707", \
                        "0.01470219, 0.02249042, 0.04368134, 0.1014627, 0.2543177, 0.6553293, 1.707663", \
                        "0.01470652, 0.02248606, 0.0436823, 0.101472, 0.2543224, 0.6553057, 1.707374", \
                        "0.01470554, 0.0224831, 0.04369137, 0.1014701, 0.2542701, 0.6554369, 1.707663", \
                        "0.01471264, 0.02249558, 0.04368931, 0.1014669, 0.2542633, 0.6553542, 1.707533", \
                        "0.01471928, 0.02250249, 0.04368647, 0.1014453, 0.2543096, 0.6553544, 1.707705", \
                        "0.01476048, 0.02253587, 0.04370815, 0.1014893, 0.2543477, 0.6553926, 1.707586");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.1500173, 0.1554987, 0.1660238, 0.1870639, 0.2351925, 0.3581597, 0.6802288", \
                        "0.1546511, 0.1601344, 0.1706569, 0.1916977, 0.2398277, 0.3628171, 0.6848545", \
                        "0.1654524, 0.1709335, 0.1814577, 0.2024986, 0.250628, 0.3736107, 0.6955747", \
                        "0.1852267, 0.1907083, 0.2012327, 0.222274, 0.270404, 0.3933882, 0.7154693", \
                        "0.2115223, 0.2170041, 0.2275291, 0.2485701, 0.2967015, 0.4196675, 0.7416046", \
                        "0.2403586, 0.2458423, 0.2563683, 0.2774092, 0.3255416, 0.4485529, 0.7706121", \
                        "0.2539863, 0.2594748, 0.2699973, 0.2910423, 0.3391767, 0.4622448, 0.7841251");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0107565, 0.014471, 0.02321053, 0.04516249, 0.1044041, 0.2650381, 0.6883954", \
                        "0.01075691, 0.01447222, 0.02320743, 0.04517106, 0.1044141, 0.2650294, 0.6884357", \
                        "0.01075647, 0.0144703, 0.02320669, 0.04517121, 0.1044029, 0.265018, 0.6884208", \
                        "0.01075753, 0.0144735, 0.02320731, 0.0451678, 0.1044175, 0.2650251, 0.6884338", \
                        "0.01075921, 0.01447591, 0.0232136, 0.04517169, 0.1043978, 0.265043, 0.6885028", \
                        "0.0107632, 0.01447967, 0.02321692, 0.04516109, 0.1044006, 0.2650232, 0.6884232", \
                        "0.01077483, 0.01448898, 0.02321924, 0.04517089, 0.1044128, 0.2649854, 0.6885799");
                }
            }
            internal_power () {
                related_pin : "CLK";
                related_pg_pin : "VPWR";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0193026294, 0.0207218772, 0.0243516438, 0.0336340692, 0.057520458, 0.1196296326, 0.2820335922", \
                        "0.0192070494, 0.0206385822, 0.0242460612, 0.0335361654, 0.0574225758, 0.1195144812, 0.2819168262", \
                        "0.0189875574, 0.0204081372, 0.0240364854, 0.0333158688, 0.0572005368, 0.1192957452, 0.2817095508", \
                        "0.0187235892, 0.0201271698, 0.0237685086, 0.0330453486, 0.0569266884, 0.1190311434, 0.2814292368", \
                        "0.0185904558, 0.0200076516, 0.023637339, 0.0329065686, 0.0567833652, 0.1188734454, 0.2812806414", \
                        "0.0187809606, 0.0201916404, 0.0238157622, 0.0330857892, 0.0569602944, 0.1190409768, 0.281446389", \
                        "0.0197127954, 0.0211300434, 0.0247482612, 0.0340129422, 0.057880809, 0.1199654928, 0.2823677172");
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
                    values ("0.0196466886, 0.0185168808, 0.0153488574, 0.0065456334, -0.016949457, -0.078839208, -0.2411689248", \
                        "0.019532124, 0.0184035834, 0.015236739, 0.0064268946, -0.0170629074, -0.0789532506, -0.2412993186", \
                        "0.0193378626, 0.0182071206, 0.0150395778, 0.0062519598, -0.0172775322, -0.0791402238, -0.2414845638", \
                        "0.0191797578, 0.018046719, 0.0148779144, 0.0060587316, -0.0174316428, -0.079322517, -0.2416538142", \
                        "0.0191802042, 0.0180471024, 0.0148773096, 0.0060851988, -0.0174357666, -0.0793319616, -0.2416650624", \
                        "0.0195181236, 0.0183804318, 0.0152097642, 0.0064243404, -0.017103834, -0.0790042122, -0.2413445382", \
                        "0.0206327736, 0.019497105, 0.0163271142, 0.0075342366, -0.0159936984, -0.0778979124, -0.2402368416");
                }
            }
        }
    }
}
