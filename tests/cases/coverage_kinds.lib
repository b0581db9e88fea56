/* A hand-written library for the coverage tests (CoverageTest): one cell of
   each kind the engine takes or refuses, named as the kit names them, with
   the kit's pins and small made-up tables (no value comes from the kit). */
library (coverage_kinds) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : "tt_025C_1v80";
  lu_table_template ("del_2_2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  lu_table_template ("con_2_2") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  /* taken: a combinational cell */
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.75;
    pg_pin ("VGND") { pg_type : primary_ground; related_bias_pin : "VNB"; voltage_name : "VGND"; }
    pg_pin ("VNB") { pg_type : pwell; physical_connection : device_layer; voltage_name : "VNB"; }
    pg_pin ("VPB") { pg_type : nwell; physical_connection : device_layer; voltage_name : "VPB"; }
    pg_pin ("VPWR") { pg_type : primary_power; related_bias_pin : "VPB"; voltage_name : "VPWR"; }
    pin ("A") {
      direction : input;
      capacitance : 0.002;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        rise_transition ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        cell_fall ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        fall_transition ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
      }
    }
  }
  /* arcs_differ_from_reference: the sense the function gives is positive */
  cell ("sky130_fd_sc_hd__buf_1") {
    area : 3.75;
    pg_pin ("VGND") { pg_type : primary_ground; related_bias_pin : "VNB"; voltage_name : "VGND"; }
    pg_pin ("VNB") { pg_type : pwell; physical_connection : device_layer; voltage_name : "VNB"; }
    pg_pin ("VPB") { pg_type : nwell; physical_connection : device_layer; voltage_name : "VPB"; }
    pg_pin ("VPWR") { pg_type : primary_power; related_bias_pin : "VPB"; voltage_name : "VPWR"; }
    pin ("A") {
      direction : input;
      capacitance : 0.002;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        rise_transition ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        cell_fall ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        fall_transition ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
      }
    }
  }
  /* taken: constant outputs (no timing: leakage alone) */
  cell ("sky130_fd_sc_hd__conb_1") {
    area : 3.75;
    pg_pin ("VGND") { pg_type : primary_ground; related_bias_pin : "VNB"; voltage_name : "VGND"; }
    pg_pin ("VNB") { pg_type : pwell; physical_connection : device_layer; voltage_name : "VNB"; }
    pg_pin ("VPB") { pg_type : nwell; physical_connection : device_layer; voltage_name : "VPB"; }
    pg_pin ("VPWR") { pg_type : primary_power; related_bias_pin : "VPB"; voltage_name : "VPWR"; }
    pin ("HI") {
      direction : output;
      function : "1";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1;
    }
    pin ("LO") {
      direction : output;
      function : "0";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1;
    }
  }
  /* no_delay_arc: an input pin of a cell without timing, with no input
     internal_power table to give the slew its capacitance is measured at */
  cell ("sky130_fd_sc_hd__lpflow_bleeder_1") {
    area : 7.5;
    pg_pin ("VGND") { pg_type : primary_ground; related_bias_pin : "VNB"; voltage_name : "VGND"; }
    pg_pin ("VNB") { pg_type : pwell; physical_connection : device_layer; voltage_name : "VNB"; }
    pg_pin ("VPB") { pg_type : nwell; physical_connection : device_layer; voltage_name : "VPB"; }
    pg_pin ("VPWR") { pg_type : primary_power; related_bias_pin : "VPB"; voltage_name : "VPWR"; }
    pin ("SHORT") {
      direction : input;
      capacitance : 0.002;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
  /* three_state: a tri-state buffer */
  cell ("sky130_fd_sc_hd__ebufn_1") {
    area : 3.75;
    pg_pin ("VGND") { pg_type : primary_ground; related_bias_pin : "VNB"; voltage_name : "VGND"; }
    pg_pin ("VNB") { pg_type : pwell; physical_connection : device_layer; voltage_name : "VNB"; }
    pg_pin ("VPB") { pg_type : nwell; physical_connection : device_layer; voltage_name : "VPB"; }
    pg_pin ("VPWR") { pg_type : primary_power; related_bias_pin : "VPB"; voltage_name : "VPWR"; }
    pin ("A") {
      direction : input;
      capacitance : 0.002;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("TE_B") {
      direction : input;
      capacitance : 0.002;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Z") {
      direction : output;
      function : "(A)";
      three_state : "(TE_B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        rise_transition ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        cell_fall ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        fall_transition ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        rise_transition ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        cell_fall ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        fall_transition ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        rise_transition ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        cell_fall ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        fall_transition ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
      }
    }
  }
  /* clock_gating_integrated_cell: a clock gate */
  cell ("sky130_fd_sc_hd__dlclkp_1") {
    area : 3.75;
    pg_pin ("VGND") { pg_type : primary_ground; related_bias_pin : "VNB"; voltage_name : "VGND"; }
    pg_pin ("VNB") { pg_type : pwell; physical_connection : device_layer; voltage_name : "VNB"; }
    pg_pin ("VPB") { pg_type : nwell; physical_connection : device_layer; voltage_name : "VPB"; }
    pg_pin ("VPWR") { pg_type : primary_power; related_bias_pin : "VPB"; voltage_name : "VPWR"; }
    clock_gating_integrated_cell : "latch_posedge";
    pin ("CLK") {
      direction : input;
      capacitance : 0.002;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("GATE") {
      direction : input;
      capacitance : 0.002;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("GCLK") {
      direction : output;
      state_function : "(CLK*M0)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        rise_transition ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        cell_fall ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        fall_transition ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
      }
    }
    pin ("M0") { direction : internal; internal_node : "M0"; }
    statetable ("CLK GATE", "M0") { table : "L L : - : L, L H : - : H, H - : - : N"; }
  }
  /* test_cell: a scan flop */
  cell ("sky130_fd_sc_hd__sdfxtp_1") {
    area : 3.75;
    pg_pin ("VGND") { pg_type : primary_ground; related_bias_pin : "VNB"; voltage_name : "VGND"; }
    pg_pin ("VNB") { pg_type : pwell; physical_connection : device_layer; voltage_name : "VNB"; }
    pg_pin ("VPB") { pg_type : nwell; physical_connection : device_layer; voltage_name : "VPB"; }
    pg_pin ("VPWR") { pg_type : primary_power; related_bias_pin : "VPB"; voltage_name : "VPWR"; }
    ff ("IQ", "IQ_N") { clocked_on : "CLK"; next_state : "(D&!SCE) | (SCD&SCE)"; }
    pin ("CLK") {
      direction : input;
      capacitance : 0.002;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.002;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SCD") {
      direction : input;
      capacitance : 0.002;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("SCE") {
      direction : input;
      capacitance : 0.002;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        rise_transition ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        cell_fall ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        fall_transition ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
      }
    }
    test_cell () {
      ff ("IQ", "IQ_N") { clocked_on : "CLK"; next_state : "D"; }
      pin ("CLK") { direction : input; }
      pin ("D") { direction : input; }
      pin ("SCD") { direction : input; signal_type : test_scan_in; }
      pin ("SCE") { direction : input; signal_type : test_scan_enable; }
      pin ("Q") { direction : output; function : "IQ"; signal_type : test_scan_out; }
    }
  }
  /* clear_preset: a flop with clear */
  cell ("sky130_fd_sc_hd__dfrtp_1") {
    area : 3.75;
    pg_pin ("VGND") { pg_type : primary_ground; related_bias_pin : "VNB"; voltage_name : "VGND"; }
    pg_pin ("VNB") { pg_type : pwell; physical_connection : device_layer; voltage_name : "VNB"; }
    pg_pin ("VPB") { pg_type : nwell; physical_connection : device_layer; voltage_name : "VPB"; }
    pg_pin ("VPWR") { pg_type : primary_power; related_bias_pin : "VPB"; voltage_name : "VPWR"; }
    ff ("IQ", "IQ_N") { clocked_on : "CLK"; next_state : "D"; clear : "!RESET_B"; }
    pin ("CLK") {
      direction : input;
      capacitance : 0.002;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.002;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.002;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        rise_transition ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        cell_fall ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        fall_transition ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_rise ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        rise_transition ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        cell_fall ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        fall_transition ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
      }
    }
  }
  /* clear_preset: a latch with clear */
  cell ("sky130_fd_sc_hd__dlrtp_1") {
    area : 3.75;
    pg_pin ("VGND") { pg_type : primary_ground; related_bias_pin : "VNB"; voltage_name : "VGND"; }
    pg_pin ("VNB") { pg_type : pwell; physical_connection : device_layer; voltage_name : "VNB"; }
    pg_pin ("VPB") { pg_type : nwell; physical_connection : device_layer; voltage_name : "VPB"; }
    pg_pin ("VPWR") { pg_type : primary_power; related_bias_pin : "VPB"; voltage_name : "VPWR"; }
    latch ("IQ", "IQ_N") { enable : "GATE"; data_in : "D"; clear : "!RESET_B"; }
    pin ("GATE") {
      direction : input;
      capacitance : 0.002;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.002;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.002;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        rise_transition ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        cell_fall ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        fall_transition ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        rise_transition ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        cell_fall ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        fall_transition ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_rise ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        rise_transition ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        cell_fall ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        fall_transition ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
      }
    }
  }
  /* next_state_several_pins: an enable flop */
  cell ("sky130_fd_sc_hd__edfxtp_1") {
    area : 3.75;
    pg_pin ("VGND") { pg_type : primary_ground; related_bias_pin : "VNB"; voltage_name : "VGND"; }
    pg_pin ("VNB") { pg_type : pwell; physical_connection : device_layer; voltage_name : "VNB"; }
    pg_pin ("VPB") { pg_type : nwell; physical_connection : device_layer; voltage_name : "VPB"; }
    pg_pin ("VPWR") { pg_type : primary_power; related_bias_pin : "VPB"; voltage_name : "VPWR"; }
    ff ("IQ", "IQ_N") { clocked_on : "CLK"; next_state : "(D&DE) | (IQ&!DE)"; }
    pin ("CLK") {
      direction : input;
      capacitance : 0.002;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.002;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("DE") {
      direction : input;
      capacitance : 0.002;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        rise_transition ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        cell_fall ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
        fall_transition ("del_2_2") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.05");
          values ("0.02, 0.3", "0.05, 0.35");
        }
      }
    }
  }
}
