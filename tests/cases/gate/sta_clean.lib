/* A small hand-written library that OpenSTA reads without a warning
   (the gate's read check, tests/gate_verdicts_test.sh). */
library (sta_clean) {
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
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  operating_conditions ("typ") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  lu_table_template ("del_2_2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell ("inv") {
    area : 3.75;
    pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; }
    pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; }
    leakage_power () { when : "A"; value : 0.5; }
    leakage_power () { when : "!A"; value : 1.5; }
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
        cell_rise ("del_2_2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.010, 0.020", \
                  "0.015, 0.030");
        }
        rise_transition ("del_2_2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.010, 0.020", \
                  "0.015, 0.030");
        }
        cell_fall ("del_2_2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.010, 0.020", \
                  "0.015, 0.030");
        }
        fall_transition ("del_2_2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.010, 0.020", \
                  "0.015, 0.030");
        }
      }
    }
  }
}
