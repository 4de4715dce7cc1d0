library (spire_case) {
  time_unit : "1ns";
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 1.2");
    index_2 ("0.02, 1.2");
  }
  cell (spire_rise_larger) {
    ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) { values ("0.0712, 0.9", "0.9, 0.9"); }
        fall_constraint (constraint_2x2) { values ("0.0487, 0.9", "0.9, 0.9"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) { values ("0.01, 0.9", "0.9, 0.9"); }
        fall_constraint (constraint_2x2) { values ("0.01, 0.9", "0.9, 0.9"); }
      }
    }
    pin (Q) { direction : output; function : "IQ"; }
  }
  cell (spire_fall_larger) {
    ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) { values ("0.0487, 0.9", "0.9, 0.9"); }
        fall_constraint (constraint_2x2) { values ("0.0712, 0.9", "0.9, 0.9"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) { values ("0.01, 0.9", "0.9, 0.9"); }
        fall_constraint (constraint_2x2) { values ("0.01, 0.9", "0.9, 0.9"); }
      }
    }
    pin (Q) { direction : output; function : "IQ"; }
  }
}
