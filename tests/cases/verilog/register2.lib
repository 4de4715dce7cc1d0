/* a two-bit register in the shape the characteriser writes, each bit with tables of its own */
library (spire_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 1.2");
    index_2 ("0.001, 0.0234");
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
  cell (spire_pl2_1) {
    area : 120.0;
    ff (IQ0, IQN0) {
      clocked_on : "CLK";
      next_state : "D0";
    }
    ff (IQ1, IQN1) {
      clocked_on : "CLK";
      next_state : "D1";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.006;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_2) {
          values ("0.2811, 0.5");
        }
        fall_constraint (mpw_2) {
          values ("0.2603, 0.5");
        }
      }
    }
    pin (D0) {
      direction : input;
      capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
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
    pin (D1) {
      direction : input;
      capacitance : 0.0031;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("-0.0251, 0.1", "0.2, 0.3");
        }
        fall_constraint (constraint_2x2) {
          values ("-0.0402, 0.1", "0.2, 0.3");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.2204, 0.1", "0.2, 0.3");
        }
        fall_constraint (constraint_2x2) {
          values ("0.2287, 0.1", "0.2, 0.3");
        }
      }
    }
    pin (Q0) {
      direction : output;
      function : "IQ0";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          values ("0.1011, 0.1523", "0.1211, 0.1723");
        }
        cell_fall (delay_2x2) {
          values ("0.0902, 0.1412", "0.1102, 0.1612");
        }
      }
    }
    pin (Q1) {
      direction : output;
      function : "IQ1";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          values ("0.1031, 0.1573", "0.1231, 0.1773");
        }
        cell_fall (delay_2x2) {
          values ("0.0882, 0.1392", "0.1082, 0.1592");
        }
      }
    }
  }
}
