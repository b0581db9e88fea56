library (bad) {
  time_unit : "1ns";
  lu_table_template ("t") {
    variable_1 : input_net_transition;
    index_1 ("1, 2");
  }
  cell ("buf") {
    pin ("X") {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise ("t") {
          index_1 ("0.01, 0.1");
          values ("0.01, oops");
        }
      }
    }
  }
}
