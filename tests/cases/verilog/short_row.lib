library (spire_case) {
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 1.2");
    index_2 ("0.001, 0.0234, 0.1");
  }
  cell (spire_inv_1) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          values ( \
            "0.03, 0.045, 0.09", \
            "0.04, 0.055" \
          );
        }
      }
    }
  }
}
