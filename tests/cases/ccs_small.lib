/* A small hand-written CCS library: NLDM tables, output current vectors,
   receiver capacitances and a normalized driver waveform on one inverter. */
library (ccs_small) {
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
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  operating_conditions ("typ") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : typ;
  lu_table_template ("del_2_2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  lu_table_template ("dw_2_5") {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 2");
    index_2 ("1, 2, 3, 4, 5");
  }
  output_current_template ("ccs_tmpl") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : time;
  }
  normalized_driver_waveform ("dw_2_5") {
    driver_waveform_name : "inv_rise";
    index_1 ("0.01, 0.1");
    index_2 ("0, 0.25, 0.5, 0.75, 1");
    values ("0, 0.004, 0.008, 0.012, 0.016", \
            "0, 0.04, 0.08, 0.12, 0.16");
  }
  cell ("inv") {
    area : 3.75;
    pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; }
    pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; }
    pin ("A") {
      direction : input;
      capacitance : 0.002;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      driver_waveform_rise : "inv_rise";
      driver_waveform_fall : "inv_rise";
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
        cell_rise ("del_2_2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.010, 0.020", \
                  "0.015, 0.030");
        }
        rise_transition ("del_2_2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.012, 0.040", \
                  "0.030, 0.050");
        }
        cell_fall ("del_2_2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.008, 0.018", \
                  "0.013, 0.027");
        }
        fall_transition ("del_2_2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.010, 0.035", \
                  "0.028, 0.045");
        }
        receiver_capacitance1_rise ("del_2_2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.002, 0.0021", \
                  "0.0022, 0.0023");
        }
        receiver_capacitance1_fall ("del_2_2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.0019, 0.002", \
                  "0.0021, 0.0022");
        }
        receiver_capacitance2_rise ("del_2_2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.0024, 0.0025", \
                  "0.0026, 0.0027");
        }
        receiver_capacitance2_fall ("del_2_2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.0023, 0.0024", \
                  "0.0025, 0.0026");
        }
        output_current_rise () {
          vector ("ccs_tmpl") {
            reference_time : 0.005;
            index_1 ("0.01");
            index_2 ("0.001");
            index_3 ("0.01, 0.02, 0.04, 0.08");
            values ("0.1, 0.5, 0.3, 0.01");
          }
          vector ("ccs_tmpl") {
            reference_time : 0.005;
            index_1 ("0.01");
            index_2 ("0.01");
            index_3 ("0.01, 0.02, 0.04, 0.08");
            values ("0.1, 0.5, 0.3, 0.01");
          }
          vector ("ccs_tmpl") {
            reference_time : 0.05;
            index_1 ("0.1");
            index_2 ("0.001");
            index_3 ("0.01, 0.02, 0.04, 0.08");
            values ("0.1, 0.5, 0.3, 0.01");
          }
          vector ("ccs_tmpl") {
            reference_time : 0.05;
            index_1 ("0.1");
            index_2 ("0.01");
            index_3 ("0.01, 0.02, 0.04, 0.08");
            values ("0.1, 0.5, 0.3, 0.01");
          }
        }
        output_current_fall () {
          vector ("ccs_tmpl") {
            reference_time : 0.005;
            index_1 ("0.01");
            index_2 ("0.001");
            index_3 ("0.01, 0.02, 0.04, 0.08");
            values ("-0.1, -0.4, -0.2, -0.01");
          }
          vector ("ccs_tmpl") {
            reference_time : 0.005;
            index_1 ("0.01");
            index_2 ("0.01");
            index_3 ("0.01, 0.02, 0.04, 0.08");
            values ("-0.1, -0.4, -0.2, -0.01");
          }
          vector ("ccs_tmpl") {
            reference_time : 0.05;
            index_1 ("0.1");
            index_2 ("0.001");
            index_3 ("0.01, 0.02, 0.04, 0.08");
            values ("-0.1, -0.4, -0.2, -0.01");
          }
          vector ("ccs_tmpl") {
            reference_time : 0.05;
            index_1 ("0.1");
            index_2 ("0.01");
            index_3 ("0.01, 0.02, 0.04, 0.08");
            values ("-0.1, -0.4, -0.2, -0.01");
          }
        }
      }
    }
  }
}
