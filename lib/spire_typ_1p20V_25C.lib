/* written by char/char.tcl from the extracted netlists; do not edit */
library (spire_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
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
  nom_voltage : 1.2;
  default_max_transition : 0.4;
  operating_conditions (spire_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : spire_typ_1p20V_25C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04, 0.075, 0.12, 0.18, 0.27, 0.4");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04, 0.075, 0.12, 0.18, 0.27, 0.4");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (clock_energy_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.04, 0.075, 0.12, 0.18, 0.27, 0.4");
  }
  power_lut_template (data_energy_3) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.25, 0.8");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.25, 0.8");
    index_2 ("0.0186, 0.15, 0.4");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.15, 0.4");
  }
  cell (spire_pl1_1) {
    area : 82.2528;
    cell_leakage_power : 0.409026;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 0.343731;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 0.371988;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 0.413026;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 0.302697;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 0.445756;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 0.47463;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 0.515661;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 0.404722;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00902865;
      rise_capacitance : 0.00902187;
      fall_capacitance : 0.00903544;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.111437, 0.213379, 0.380208" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.238902, 0.246777, 0.294792" \
          );
        }
      }
      internal_power () {
        when : "(D&Q)|(!D&!Q)";
        rise_power (clock_energy_7) {
          values ( \
            "0.019477, 0.0193639, 0.0192461, 0.0191746, 0.019159, 0.019211, 0.0193511" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.00815706, 0.00806432, 0.00796066, 0.00787203, 0.00782489, 0.00786254, 0.00793598" \
          );
        }
      }
      internal_power () {
        when : "(D&!Q)|(!D&Q)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.00815706, 0.00806432, 0.00796066, 0.00787203, 0.00782489, 0.00786254, 0.00793598" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00397362;
      rise_capacitance : 0.00397344;
      fall_capacitance : 0.0039738;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.05625, 0.01875, -0.05", \
            "0.15625, 0.1125, 0.04375", \
            "0.475, 0.375, 0.2875" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.0875, 0.04375, -0.01875", \
            "0.16875, 0.13125, 0.075", \
            "0.29375, 0.2625, 0.21875" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.116406, 0.167187, 0.248437", \
            "0.101172, 0.151953, 0.228125", \
            "0.167187, 0.238281, 0.334766" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.116406, 0.167187, 0.258594", \
            "0.167187, 0.207813, 0.309375", \
            "0.344922, 0.380469, 0.497266" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00906671, 0.00880974, 0.0104906" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0152152, 0.0150729, 0.0167109" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.0070449, 0.00687709, 0.00862633" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0133136, 0.013228, 0.0150241" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_7x7) {
          values ( \
            "0.118481, 0.200381, 0.244077, 0.314688, 0.433542, 0.631999, 0.962737", \
            "0.125485, 0.2074, 0.251108, 0.321693, 0.440536, 0.63885, 0.96938", \
            "0.137927, 0.219709, 0.263432, 0.333995, 0.452843, 0.651226, 0.982201", \
            "0.155447, 0.236879, 0.280584, 0.35118, 0.47005, 0.66849, 0.999327", \
            "0.180275, 0.261042, 0.304714, 0.37535, 0.494306, 0.692834, 1.02361", \
            "0.216478, 0.297228, 0.340832, 0.411548, 0.530593, 0.72924, 1.06022", \
            "0.264274, 0.346445, 0.390059, 0.460983, 0.580161, 0.778768, 1.10994" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.035256, 0.113944, 0.171145, 0.271539, 0.443855, 0.733318, 1.21459", \
            "0.0351736, 0.113981, 0.17118, 0.271535, 0.443766, 0.733212, 1.21334", \
            "0.0350138, 0.114007, 0.171189, 0.271626, 0.443739, 0.73328, 1.21482", \
            "0.0347539, 0.113989, 0.17116, 0.271545, 0.44369, 0.733283, 1.21458", \
            "0.0344585, 0.113866, 0.171107, 0.271447, 0.443915, 0.733308, 1.21429", \
            "0.0364579, 0.113839, 0.171097, 0.271782, 0.443955, 0.733207, 1.21478", \
            "0.0392015, 0.115185, 0.172034, 0.272067, 0.444521, 0.733506, 1.21476" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.206394, 0.291939, 0.333834, 0.39595, 0.493512, 0.652542, 0.916442", \
            "0.213639, 0.299115, 0.341033, 0.403198, 0.500772, 0.659898, 0.923769", \
            "0.22648, 0.31188, 0.353818, 0.41605, 0.513671, 0.672787, 0.936486", \
            "0.24379, 0.329153, 0.371104, 0.433365, 0.530989, 0.690125, 0.953976", \
            "0.267387, 0.35287, 0.394797, 0.456991, 0.554589, 0.713678, 0.977569", \
            "0.302388, 0.388262, 0.430081, 0.49203, 0.58948, 0.748418, 1.01226", \
            "0.351194, 0.437552, 0.47903, 0.540534, 0.637731, 0.796648, 1.06015" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0436778, 0.111585, 0.153935, 0.224576, 0.346365, 0.556217, 0.910868", \
            "0.0436076, 0.111583, 0.153978, 0.224699, 0.346528, 0.556284, 0.911551", \
            "0.0435192, 0.111554, 0.154078, 0.224807, 0.34653, 0.556374, 0.910622", \
            "0.0434585, 0.111575, 0.154075, 0.224929, 0.346688, 0.556399, 0.910875", \
            "0.0435069, 0.111536, 0.154048, 0.224709, 0.346693, 0.556336, 0.910853", \
            "0.0439001, 0.111535, 0.153669, 0.224257, 0.346258, 0.555941, 0.910418", \
            "0.0438523, 0.111228, 0.153017, 0.223394, 0.345322, 0.555868, 0.911" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0461144, 0.0467169, 0.0468543, 0.0469521, 0.0470661, 0.0471863, 0.0473303", \
            "0.0460514, 0.0466451, 0.0467862, 0.046882, 0.0469939, 0.0471138, 0.0472474", \
            "0.0465178, 0.0470772, 0.0472127, 0.0473157, 0.0474316, 0.0475621, 0.0476923", \
            "0.0476107, 0.0481158, 0.0482513, 0.0483603, 0.0484905, 0.048629, 0.0487779", \
            "0.0493911, 0.0498213, 0.0499549, 0.0500732, 0.0502184, 0.0503732, 0.0505299", \
            "0.0522657, 0.0526001, 0.0527224, 0.0528531, 0.053009, 0.0531804, 0.0533431", \
            "0.0564856, 0.0567014, 0.0568025, 0.056933, 0.0571063, 0.0572929, 0.0574717" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.045287, 0.0453157, 0.0453362, 0.0453612, 0.0453938, 0.0454289, 0.0454735", \
            "0.0453277, 0.0453545, 0.045377, 0.045401, 0.0454326, 0.0454717, 0.0455161", \
            "0.0459847, 0.0460078, 0.0460262, 0.046052, 0.0460834, 0.0461282, 0.04617", \
            "0.0472289, 0.0472558, 0.0472751, 0.0472961, 0.047327, 0.0473681, 0.0474113", \
            "0.0490924, 0.0491276, 0.0491482, 0.0491709, 0.0491964, 0.0492368, 0.0492803", \
            "0.0519965, 0.0520585, 0.0520794, 0.0520993, 0.0521213, 0.0521548, 0.0521965", \
            "0.0561502, 0.0562607, 0.0562843, 0.0563061, 0.0563232, 0.0563541, 0.0563884" \
          );
        }
      }
    }
  }
  cell (spire_tap) {
    area : 4.8384;
    dont_touch : true;
    dont_use : true;
  }
}
