/* a small library in the shape the characteriser writes, with the kit's
   line continuations, comments and when strings */
library (spire_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  operating_conditions (spire_case) { process : 1; temperature : 25; voltage : 1.2; }
  default_operating_conditions : spire_case;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 1.2");
    index_2 ("0.001, 0.0234, 0.1");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 1.2");
    index_2 ("0.02, 1.2");
  }
  lu_table_template (mpw_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 1.2");
  }
  power_lut_template (passive_2) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 1.2");
  }
  cell (spire_tap) {
    area : 5.0;
    dont_touch : true;
    dont_use : true;
  }
  cell (spire_pl1_1) {
    area : 82.2528;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.004;
      timing () {
        timing_type : min_pulse_width;
        related_pin : "CLK";
        rise_constraint (mpw_2) {
          index_1 ("0.02, 1.2");
          values ( \
            "0.2811, 0.5" \
          );
        }
        fall_constraint (mpw_2) {
          index_1 ("0.02, 1.2");
          values ( \
            "0.2603, 0.5" \
          );
        }
      }
      internal_power () {
        when : "(D * !Q)";
        rise_power (passive_2) {
          values ("0.011, 0.012");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* fall is the larger setup here */
        rise_constraint (constraint_2x2) {
          values ("-0.0451, 0.1", "0.2, 0.3");
        }
        fall_constraint (constraint_2x2) {
          values ("-0.0302, 0.1", "0.2, 0.3");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.2104, 0.1", "0.2, 0.3");
        }
        fall_constraint (constraint_2x2) {
          values ("0.1987, 0.1", "0.2, 0.3");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 1.2");
          index_2 ("0.001, 0.0234, 0.1");
          values ( \
            "0.1011, 0.1523, 0.301", \
            "0.1211, 0.1723, 0.321", \
            "0.1411, 0.1923, 0.341" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.2, 1.2");
          index_2 ("0.001, 0.0234, 0.1");
          values ( \
            "0.0902, 0.1412, 0.29", \
            "0.1102, 0.1612, 0.31", \
            "0.1302, 0.1812, 0.33" \
          );
        }
      }
    }
  }
  cell (spire_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.0301, 0.0452, 0.09", "0.04, 0.055, 0.1", "0.05, 0.065, 0.11");
        }
        cell_fall (delay_3x3) {
          values ("0.0201, 0.0348, 0.08", "0.03, 0.045, 0.09", "0.04, 0.055, 0.1");
        }
      }
    }
  }
}
