/* written by char/char.tcl from the extracted netlists; do not edit */
library (spire_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  default_max_transition : 0.4;
  operating_conditions (spire_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : spire_slow_1p08V_125C;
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
    area : 135.4752;
    cell_leakage_power : 1.64294;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 1.68351;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 1.57716;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 1.92024;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 1.34045;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 1.70777;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 1.6033;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 1.94638;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 1.36471;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00643911;
      rise_capacitance : 0.00642949;
      fall_capacitance : 0.00644872;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.317711, 0.406738, 0.588542" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.44841, 0.460352, 0.521615" \
          );
        }
      }
      internal_power () {
        rise_power (clock_energy_7) {
          values ( \
            "0.0133382, 0.0132506, 0.0131208, 0.0129681, 0.0127418, 0.012288, 0.0111298" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.0144089, 0.0143752, 0.0143328, 0.0142989, 0.0142761, 0.0142916, 0.014528" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00388188;
      rise_capacitance : 0.00388174;
      fall_capacitance : 0.00388203;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.05, 0.0125, -0.05625", \
            "0.15, 0.1125, 0.04375", \
            "0.375, 0.33125, 0.25625" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.05625, 0.0125, -0.075", \
            "0.15, 0.1125, 0.03125", \
            "0.2875, 0.25, 0.1875" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.461719, 0.5125, 0.608984", \
            "0.370312, 0.421094, 0.5125", \
            "0.319531, 0.360156, 0.436328" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.446484, 0.497266, 0.588672", \
            "0.400781, 0.446484, 0.537891", \
            "0.487109, 0.527734, 0.608984" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00476153, 0.00438114, 0.00496157" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00955582, 0.00923445, 0.00976839" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.0045202, 0.00418869, 0.00479956" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00940563, 0.00909857, 0.00968834" \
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
            "0.297305, 0.449592, 0.526649, 0.643891, 0.831994, 1.14361, 1.6611", \
            "0.304273, 0.456661, 0.533756, 0.650943, 0.839086, 1.15066, 1.66808", \
            "0.315336, 0.467918, 0.545031, 0.662271, 0.85037, 1.16194, 1.67938", \
            "0.329581, 0.482345, 0.559472, 0.676737, 0.864827, 1.17633, 1.69375", \
            "0.349132, 0.502032, 0.579172, 0.696444, 0.884543, 1.19596, 1.71344", \
            "0.379976, 0.532896, 0.609992, 0.727324, 0.915464, 1.22686, 1.74437", \
            "0.427438, 0.57983, 0.656898, 0.774207, 0.962349, 1.27378, 1.79137" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.077006, 0.205466, 0.292654, 0.44048, 0.697991, 1.13702, 1.87948", \
            "0.0770015, 0.205569, 0.292893, 0.440522, 0.697985, 1.13689, 1.87829", \
            "0.0772333, 0.205634, 0.292691, 0.440505, 0.698158, 1.13665, 1.87902", \
            "0.0773503, 0.205662, 0.292973, 0.440585, 0.698188, 1.13689, 1.87836", \
            "0.0774527, 0.205967, 0.292868, 0.440654, 0.698162, 1.13707, 1.8775", \
            "0.0774545, 0.205883, 0.293321, 0.440739, 0.698097, 1.13696, 1.87814", \
            "0.0771673, 0.206199, 0.293452, 0.440763, 0.697988, 1.13699, 1.87819" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.684331, 0.923905, 1.0232, 1.15656, 1.34611, 1.63018, 2.07965", \
            "0.691299, 0.930757, 1.0301, 1.1635, 1.35306, 1.63719, 2.0867", \
            "0.702463, 0.9418, 1.04126, 1.17472, 1.36438, 1.64854, 2.09822", \
            "0.716862, 0.956028, 1.05563, 1.18917, 1.37892, 1.66311, 2.11266", \
            "0.736715, 0.975747, 1.07547, 1.20911, 1.39896, 1.68316, 2.13282", \
            "0.768178, 1.00691, 1.10681, 1.24057, 1.43046, 1.71473, 2.16436", \
            "0.815285, 1.05408, 1.15399, 1.28777, 1.47768, 1.76195, 2.21154" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.154204, 0.30262, 0.373615, 0.484683, 0.672344, 0.997756, 1.5641", \
            "0.154019, 0.3027, 0.373873, 0.484831, 0.672448, 0.99767, 1.56398", \
            "0.153766, 0.302678, 0.374228, 0.485103, 0.672519, 0.997038, 1.56452", \
            "0.153456, 0.302858, 0.374722, 0.485379, 0.672444, 0.998001, 1.56402", \
            "0.153155, 0.302896, 0.374844, 0.485775, 0.672762, 0.998617, 1.56461", \
            "0.152767, 0.303097, 0.375079, 0.486279, 0.672874, 0.998738, 1.56434", \
            "0.152807, 0.303009, 0.375124, 0.486085, 0.673277, 0.998593, 1.5638" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0217747, 0.0219779, 0.0222797, 0.0224299, 0.0225232, 0.0225536, 0.0226581", \
            "0.021696, 0.0219012, 0.0222474, 0.0223916, 0.0224843, 0.0225145, 0.0226189", \
            "0.0216656, 0.0218717, 0.0222895, 0.0224354, 0.0225281, 0.0225551, 0.0226619", \
            "0.0216871, 0.0218934, 0.0224345, 0.0225736, 0.022662, 0.0227031, 0.0227953", \
            "0.0217826, 0.0221299, 0.0227444, 0.0228757, 0.0229689, 0.0230026, 0.0231067", \
            "0.0220053, 0.0229093, 0.0234635, 0.0235864, 0.023679, 0.0237209, 0.0238276", \
            "0.0223284, 0.0247241, 0.0251773, 0.0252911, 0.0253847, 0.0254376, 0.0255508" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0212301, 0.0206914, 0.021027, 0.0212849, 0.021301, 0.0212976, 0.0212989", \
            "0.0211115, 0.0205594, 0.0209882, 0.0212363, 0.021251, 0.02125, 0.0212508", \
            "0.021009, 0.020433, 0.0210328, 0.0212695, 0.0212831, 0.0212812, 0.0212829", \
            "0.0209267, 0.0203173, 0.0211845, 0.0214023, 0.0214142, 0.0214129, 0.0214155", \
            "0.020858, 0.020497, 0.0215252, 0.0217211, 0.0217326, 0.0217319, 0.0217351", \
            "0.0207398, 0.021404, 0.0223155, 0.0224859, 0.0224931, 0.022493, 0.0224959", \
            "0.0202107, 0.0233695, 0.0241198, 0.0242572, 0.024262, 0.0242612, 0.0242636" \
          );
        }
      }
    }
  }
  cell (spire_pl2_1) {
    area : 222.5664;
    cell_leakage_power : 3.24758;
    leakage_power () {
      when : "!CLK&!D0&!Q0&!D1&!Q1";
      value : 3.43639;
    }
    leakage_power () {
      when : "!CLK&!D0&Q0&!D1&Q1";
      value : 3.22324;
    }
    leakage_power () {
      when : "!CLK&D0&!Q0&D1&!Q1";
      value : 3.9094;
    }
    leakage_power () {
      when : "!CLK&D0&Q0&D1&Q1";
      value : 2.75026;
    }
    leakage_power () {
      when : "CLK&!D0&!Q0&!D1&!Q1";
      value : 3.2698;
    }
    leakage_power () {
      when : "CLK&!D0&Q0&!D1&Q1";
      value : 3.06086;
    }
    leakage_power () {
      when : "CLK&D0&!Q0&D1&!Q1";
      value : 3.74701;
    }
    leakage_power () {
      when : "CLK&D0&Q0&D1&Q1";
      value : 2.58367;
    }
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
      capacitance : 0.0137221;
      rise_capacitance : 0.0137089;
      fall_capacitance : 0.0137352;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.278043, 0.380371, 0.572917" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.47834, 0.476172, 0.591406" \
          );
        }
      }
      internal_power () {
        rise_power (clock_energy_7) {
          values ( \
            "0.023542, 0.0234461, 0.0232856, 0.0230739, 0.0227225, 0.0219636, 0.0199302" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.0230383, 0.0230226, 0.0229995, 0.0229814, 0.0229733, 0.0230082, 0.0232154" \
          );
        }
      }
    }
    pin (D0) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00388175;
      rise_capacitance : 0.00388162;
      fall_capacitance : 0.00388188;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.0625, 0.01875, -0.05", \
            "0.1625, 0.125, 0.05", \
            "0.4, 0.34375, 0.2625" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.0625, 0.0125, -0.075", \
            "0.15625, 0.1125, 0.03125", \
            "0.3, 0.25625, 0.1875" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.446484, 0.507422, 0.608984", \
            "0.355078, 0.410937, 0.517578", \
            "0.309375, 0.355078, 0.436328" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.426172, 0.482031, 0.583594", \
            "0.375391, 0.426172, 0.527734", \
            "0.456641, 0.502344, 0.588672" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00476775, 0.00438558, 0.00496151" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00956521, 0.00924311, 0.00977608" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00439808, 0.00406631, 0.00467843" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00930694, 0.00899904, 0.00958652" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00388507;
      rise_capacitance : 0.00388494;
      fall_capacitance : 0.00388519;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.0625, 0.025, -0.04375", \
            "0.1625, 0.125, 0.05625", \
            "0.40625, 0.34375, 0.26875" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.06875, 0.0125, -0.075", \
            "0.15625, 0.1125, 0.03125", \
            "0.3, 0.25625, 0.1875" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.446484, 0.507422, 0.608984", \
            "0.355078, 0.410937, 0.517578", \
            "0.309375, 0.35, 0.436328" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.426172, 0.482031, 0.583594", \
            "0.370312, 0.426172, 0.527734", \
            "0.456641, 0.502344, 0.588672" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00476775, 0.00438558, 0.00496151" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00956521, 0.00924311, 0.00977608" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00439808, 0.00406631, 0.00467843" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00930694, 0.00899904, 0.00958652" \
          );
        }
      }
    }
    pin (Q0) {
      direction : output;
      function : "IQ0";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_7x7) {
          values ( \
            "0.264462, 0.414375, 0.490841, 0.607568, 0.795077, 1.10644, 1.6239", \
            "0.272972, 0.422914, 0.499398, 0.616109, 0.803638, 1.11499, 1.63242", \
            "0.286285, 0.436256, 0.512739, 0.629522, 0.817031, 1.12833, 1.64579", \
            "0.302903, 0.452841, 0.529344, 0.646135, 0.833673, 1.14494, 1.66237", \
            "0.325141, 0.474945, 0.551414, 0.668237, 0.855821, 1.16705, 1.6845", \
            "0.359572, 0.508995, 0.58547, 0.702347, 0.889978, 1.20119, 1.71864", \
            "0.411351, 0.560075, 0.636484, 0.753375, 0.941034, 1.25228, 1.76974" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0732935, 0.203117, 0.29075, 0.438824, 0.697137, 1.13642, 1.87877", \
            "0.0733375, 0.203019, 0.290727, 0.438818, 0.69701, 1.13641, 1.87867", \
            "0.0732992, 0.203127, 0.29084, 0.438868, 0.697109, 1.13632, 1.87858", \
            "0.0732634, 0.203184, 0.291001, 0.438881, 0.697059, 1.13625, 1.87845", \
            "0.0731219, 0.203354, 0.291119, 0.438936, 0.696949, 1.13619, 1.87834", \
            "0.072729, 0.203391, 0.291102, 0.439003, 0.696872, 1.13606, 1.87809", \
            "0.0723905, 0.203485, 0.291314, 0.439051, 0.696888, 1.13596, 1.87788" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.636728, 0.875801, 0.976015, 1.11, 1.30009, 1.58447, 2.03415", \
            "0.645214, 0.884235, 0.984498, 1.11849, 1.30858, 1.59295, 2.04264", \
            "0.658522, 0.897382, 0.997731, 1.13179, 1.32191, 1.60633, 2.056", \
            "0.67509, 0.913675, 1.01412, 1.14832, 1.3385, 1.62296, 2.07263", \
            "0.697387, 0.935582, 1.03618, 1.17049, 1.36077, 1.64528, 2.09495", \
            "0.731627, 0.969565, 1.07029, 1.20471, 1.39512, 1.67967, 2.12936", \
            "0.78244, 1.02004, 1.12091, 1.25538, 1.4459, 1.73048, 2.18023" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.151503, 0.303828, 0.376185, 0.486868, 0.673792, 0.997882, 1.56464", \
            "0.151573, 0.303824, 0.376323, 0.486923, 0.673216, 0.997707, 1.5647", \
            "0.151373, 0.303998, 0.376499, 0.487051, 0.674041, 0.998308, 1.56472", \
            "0.151069, 0.304039, 0.376416, 0.487338, 0.674291, 0.998446, 1.56492", \
            "0.15068, 0.303956, 0.376773, 0.487905, 0.674561, 0.998428, 1.56512", \
            "0.150402, 0.303842, 0.377373, 0.488447, 0.674835, 0.998766, 1.56535", \
            "0.150171, 0.303752, 0.377504, 0.488766, 0.675006, 0.998972, 1.56475" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0211415, 0.0213553, 0.0216021, 0.0217062, 0.0217659, 0.0217771, 0.0218444", \
            "0.0210888, 0.0212999, 0.0215805, 0.0216852, 0.0217493, 0.0217561, 0.0218235", \
            "0.0210948, 0.0212964, 0.021646, 0.0217489, 0.021809, 0.021825, 0.0218888", \
            "0.0211566, 0.0213482, 0.0218077, 0.0219043, 0.0219678, 0.0219841, 0.0220488", \
            "0.0213021, 0.0216061, 0.0221259, 0.0222209, 0.0222872, 0.0223037, 0.0223734", \
            "0.0215852, 0.0223596, 0.0228312, 0.022924, 0.0229963, 0.0230199, 0.0230931", \
            "0.021977, 0.024059, 0.0244601, 0.024545, 0.024622, 0.024655, 0.0247318" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0206526, 0.0201289, 0.0204197, 0.0206539, 0.0206992, 0.0207303, 0.0207593", \
            "0.0205673, 0.0200358, 0.0204028, 0.0206322, 0.0206772, 0.0207084, 0.0207374", \
            "0.0205125, 0.0199611, 0.0204753, 0.0206952, 0.0207385, 0.0207707, 0.0207996", \
            "0.0204867, 0.0199055, 0.0206522, 0.0208582, 0.0209007, 0.0209333, 0.0209629", \
            "0.0204953, 0.0201197, 0.0210112, 0.0212027, 0.0212448, 0.0212773, 0.0213067", \
            "0.0204747, 0.0209794, 0.02178, 0.0219511, 0.0219917, 0.0220242, 0.0220549", \
            "0.0200918, 0.0227842, 0.0234621, 0.0236084, 0.0236487, 0.023682, 0.0237126" \
          );
        }
      }
    }
    pin (Q1) {
      direction : output;
      function : "IQ1";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_7x7) {
          values ( \
            "0.259901, 0.41077, 0.487166, 0.6038, 0.791304, 1.10242, 1.61983", \
            "0.268428, 0.419319, 0.495711, 0.612368, 0.799873, 1.11099, 1.62837", \
            "0.281796, 0.432668, 0.509081, 0.625785, 0.813284, 1.1244, 1.64177", \
            "0.298353, 0.449272, 0.525686, 0.642416, 0.829952, 1.14104, 1.65839", \
            "0.320406, 0.471402, 0.547829, 0.664575, 0.852143, 1.16319, 1.68056", \
            "0.354697, 0.505536, 0.581965, 0.698763, 0.886375, 1.1974, 1.71476", \
            "0.406495, 0.556739, 0.633129, 0.749949, 0.937539, 1.24857, 1.76595" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0728258, 0.202645, 0.290002, 0.437906, 0.695838, 1.13495, 1.87713", \
            "0.0728419, 0.202451, 0.290175, 0.437936, 0.695819, 1.13496, 1.87701", \
            "0.0729003, 0.202546, 0.290147, 0.43796, 0.695787, 1.13479, 1.87692", \
            "0.0729644, 0.202623, 0.290412, 0.437991, 0.695702, 1.13473, 1.87677", \
            "0.0729968, 0.20286, 0.290503, 0.438088, 0.695553, 1.13468, 1.87664", \
            "0.0728113, 0.203016, 0.290515, 0.438145, 0.695724, 1.13452, 1.87637", \
            "0.0725398, 0.202905, 0.290533, 0.438154, 0.69572, 1.13441, 1.87619" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.632006, 0.873757, 0.97452, 1.1089, 1.29928, 1.5839, 2.03379", \
            "0.640466, 0.882201, 0.983016, 1.1174, 1.30779, 1.59239, 2.04228", \
            "0.653773, 0.895367, 0.99624, 1.13072, 1.32114, 1.60578, 2.05565", \
            "0.670345, 0.911665, 1.01268, 1.14727, 1.33775, 1.62243, 2.07229", \
            "0.692593, 0.933585, 1.03474, 1.16945, 1.36004, 1.64477, 2.09462", \
            "0.726971, 0.967589, 1.06889, 1.2037, 1.39441, 1.67919, 2.12907", \
            "0.777728, 1.01811, 1.11953, 1.2544, 1.44522, 1.73003, 2.17998" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.148764, 0.302378, 0.374752, 0.485352, 0.67243, 0.996802, 1.56382", \
            "0.148941, 0.302379, 0.374926, 0.485395, 0.67188, 0.996628, 1.56387", \
            "0.148779, 0.302528, 0.37507, 0.485497, 0.672656, 0.997205, 1.56389", \
            "0.148511, 0.302511, 0.374961, 0.485888, 0.672887, 0.997337, 1.56409", \
            "0.148193, 0.302343, 0.375261, 0.486427, 0.67313, 0.997316, 1.56427", \
            "0.147741, 0.302214, 0.375806, 0.486944, 0.67338, 0.997645, 1.56451", \
            "0.147714, 0.302185, 0.375923, 0.487261, 0.673554, 0.997847, 1.5639" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0211415, 0.0213553, 0.0216021, 0.0217062, 0.0217659, 0.0217771, 0.0218444", \
            "0.0210888, 0.0212999, 0.0215805, 0.0216852, 0.0217493, 0.0217561, 0.0218235", \
            "0.0210948, 0.0212964, 0.021646, 0.0217489, 0.021809, 0.021825, 0.0218888", \
            "0.0211566, 0.0213482, 0.0218077, 0.0219043, 0.0219678, 0.0219841, 0.0220488", \
            "0.0213021, 0.0216061, 0.0221259, 0.0222209, 0.0222872, 0.0223037, 0.0223734", \
            "0.0215852, 0.0223596, 0.0228312, 0.022924, 0.0229963, 0.0230199, 0.0230931", \
            "0.021977, 0.024059, 0.0244601, 0.024545, 0.024622, 0.024655, 0.0247318" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0206526, 0.0201289, 0.0204197, 0.0206539, 0.0206992, 0.0207303, 0.0207593", \
            "0.0205673, 0.0200358, 0.0204028, 0.0206322, 0.0206772, 0.0207084, 0.0207374", \
            "0.0205125, 0.0199611, 0.0204753, 0.0206952, 0.0207385, 0.0207707, 0.0207996", \
            "0.0204867, 0.0199055, 0.0206522, 0.0208582, 0.0209007, 0.0209333, 0.0209629", \
            "0.0204953, 0.0201197, 0.0210112, 0.0212027, 0.0212448, 0.0212773, 0.0213067", \
            "0.0204747, 0.0209794, 0.02178, 0.0219511, 0.0219917, 0.0220242, 0.0220549", \
            "0.0200918, 0.0227842, 0.0234621, 0.0236084, 0.0236487, 0.023682, 0.0237126" \
          );
        }
      }
    }
  }
  cell (spire_plf1_1) {
    area : 70.1568;
    cell_leakage_power : 1.64111;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 1.56639;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 1.46192;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 1.805;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 1.22332;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 1.82029;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 1.71582;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 2.05889;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 1.47722;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00667873;
      rise_capacitance : 0.0066741;
      fall_capacitance : 0.00668335;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.198707, 0.310059, 0.510417" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.291279, 0.294238, 0.364583" \
          );
        }
      }
      internal_power () {
        rise_power (clock_energy_7) {
          values ( \
            "0.00868, 0.00860137, 0.00862423, 0.00882341, 0.00924571, 0.00999389, 0.0110787" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.0122401, 0.012165, 0.0120936, 0.0120377, 0.0119956, 0.0119706, 0.0119942" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00388145;
      rise_capacitance : 0.00388145;
      fall_capacitance : 0.00388146;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.05, 0.00625, -0.06875", \
            "0.15, 0.10625, 0.03125", \
            "0.40625, 0.34375, 0.25625" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.1, 0.05, -0.0375", \
            "0.1875, 0.15, 0.0625", \
            "0.34375, 0.3, 0.225" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.157031, 0.217969, 0.334766", \
            "0.172266, 0.212891, 0.299219", \
            "0.329687, 0.344922, 0.375391" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.177344, 0.228125, 0.344922", \
            "0.248437, 0.289062, 0.380469", \
            "0.507422, 0.522656, 0.573438" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00513364, 0.00476636, 0.00535751" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00967402, 0.00936926, 0.00991514" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00400432, 0.00367425, 0.00428748" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00889761, 0.00859187, 0.00918378" \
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
            "0.212867, 0.365556, 0.473559, 0.622184, 0.812516, 1.12066, 1.63553", \
            "0.221002, 0.372668, 0.479421, 0.627036, 0.817511, 1.12559, 1.64076", \
            "0.23441, 0.383325, 0.486741, 0.631873, 0.822178, 1.13059, 1.64573", \
            "0.252163, 0.397116, 0.495544, 0.636906, 0.827105, 1.13587, 1.65137", \
            "0.276793, 0.417455, 0.510159, 0.647001, 0.837203, 1.14634, 1.66204", \
            "0.315165, 0.451925, 0.538653, 0.670793, 0.860945, 1.17052, 1.68672", \
            "0.371152, 0.50564, 0.58777, 0.716432, 0.90666, 1.21677, 1.73297" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0590372, 0.259101, 0.374033, 0.514874, 0.73957, 1.14484, 1.8796", \
            "0.0590331, 0.256303, 0.370904, 0.512315, 0.738667, 1.14457, 1.87877", \
            "0.0589737, 0.249075, 0.36242, 0.505283, 0.735187, 1.14416, 1.87934", \
            "0.0590151, 0.238533, 0.349861, 0.495025, 0.730791, 1.1435, 1.87749", \
            "0.059106, 0.226529, 0.335414, 0.48386, 0.725073, 1.14256, 1.8787", \
            "0.05906, 0.214434, 0.320593, 0.471752, 0.718618, 1.14131, 1.87742", \
            "0.0605571, 0.206069, 0.309531, 0.462565, 0.714616, 1.14221, 1.87942" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.613172, 0.84643, 0.942375, 1.07316, 1.26081, 1.54395, 1.99307", \
            "0.619162, 0.852202, 0.948016, 1.07872, 1.26657, 1.54947, 1.9985", \
            "0.626815, 0.859116, 0.955027, 1.08564, 1.27335, 1.55639, 2.00558", \
            "0.635775, 0.867116, 0.962783, 1.09345, 1.28103, 1.56408, 2.01318", \
            "0.650021, 0.880082, 0.975823, 1.10626, 1.29391, 1.57695, 2.02611", \
            "0.677751, 0.906759, 1.00219, 1.13258, 1.3202, 1.60319, 2.05221", \
            "0.727254, 0.954972, 1.05043, 1.18094, 1.36848, 1.6514, 2.10067" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.164822, 0.2936, 0.363375, 0.476725, 0.667006, 0.994318, 1.563", \
            "0.164115, 0.293396, 0.36333, 0.476429, 0.666976, 0.99386, 1.56258", \
            "0.162588, 0.292825, 0.363161, 0.47635, 0.666739, 0.994156, 1.5627", \
            "0.159726, 0.291847, 0.36211, 0.475753, 0.666332, 0.994058, 1.56243", \
            "0.156673, 0.29065, 0.361769, 0.47548, 0.66631, 0.993255, 1.56217", \
            "0.153855, 0.289811, 0.361027, 0.474946, 0.665633, 0.993542, 1.56113", \
            "0.15187, 0.288952, 0.360643, 0.474816, 0.66544, 0.994383, 1.56301" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0201925, 0.0204925, 0.0205924, 0.0206725, 0.0207619, 0.0208117, 0.0209057", \
            "0.0201337, 0.0204382, 0.020544, 0.0206297, 0.0207169, 0.0207648, 0.0208594", \
            "0.0201323, 0.0204436, 0.020554, 0.020642, 0.0207299, 0.0207803, 0.0208721", \
            "0.0202154, 0.0205191, 0.0206469, 0.0207355, 0.0208254, 0.0208773, 0.0209714", \
            "0.0204158, 0.0207107, 0.020841, 0.0209349, 0.0210324, 0.0210809, 0.0211846", \
            "0.0208288, 0.0211225, 0.0212424, 0.0213431, 0.0214447, 0.0215042, 0.0215995", \
            "0.0214694, 0.0218113, 0.0219209, 0.0220137, 0.0221141, 0.0221841, 0.022306" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0202024, 0.0195892, 0.0196878, 0.0197946, 0.0197928, 0.0197912, 0.0197927", \
            "0.0201193, 0.0195036, 0.0196429, 0.0197464, 0.0197425, 0.0197413, 0.0197417", \
            "0.0200704, 0.01945, 0.0196569, 0.0197496, 0.0197467, 0.0197443, 0.0197482", \
            "0.0200798, 0.0194497, 0.0197565, 0.0198367, 0.019836, 0.019833, 0.0198386", \
            "0.020162, 0.0196199, 0.0199771, 0.0200463, 0.0200444, 0.020042, 0.0200518", \
            "0.0203114, 0.0201051, 0.0204071, 0.0204644, 0.0204606, 0.0204615, 0.0204681", \
            "0.0203099, 0.0208688, 0.0211156, 0.0211569, 0.0211529, 0.0211531, 0.0211633" \
          );
        }
      }
    }
  }
  cell (spire_plf2_1) {
    area : 113.7024;
    cell_leakage_power : 3.12371;
    leakage_power () {
      when : "!CLK&!D0&!Q0&!D1&!Q1";
      value : 3.08597;
    }
    leakage_power () {
      when : "!CLK&!D0&Q0&!D1&Q1";
      value : 2.87702;
    }
    leakage_power () {
      when : "!CLK&D0&!Q0&D1&!Q1";
      value : 3.56318;
    }
    leakage_power () {
      when : "!CLK&D0&Q0&D1&Q1";
      value : 2.39984;
    }
    leakage_power () {
      when : "CLK&!D0&!Q0&!D1&!Q1";
      value : 3.37037;
    }
    leakage_power () {
      when : "CLK&!D0&Q0&!D1&Q1";
      value : 3.16143;
    }
    leakage_power () {
      when : "CLK&D0&!Q0&D1&!Q1";
      value : 3.84759;
    }
    leakage_power () {
      when : "CLK&D0&Q0&D1&Q1";
      value : 2.68425;
    }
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
      capacitance : 0.0108598;
      rise_capacitance : 0.0108565;
      fall_capacitance : 0.010863;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.198707, 0.305664, 0.515625" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.268832, 0.278418, 0.382031" \
          );
        }
      }
      internal_power () {
        rise_power (clock_energy_7) {
          values ( \
            "0.0102991, 0.0102361, 0.0102712, 0.0104632, 0.0108646, 0.0115869, 0.0126634" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.0173017, 0.0172407, 0.017175, 0.0171183, 0.0170645, 0.0170307, 0.017095" \
          );
        }
      }
    }
    pin (D0) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00388164;
      rise_capacitance : 0.00388159;
      fall_capacitance : 0.00388169;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.05625, 0.0125, -0.0625", \
            "0.15625, 0.1125, 0.0375", \
            "0.41875, 0.35, 0.25625" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.10625, 0.06875, -0.0125", \
            "0.2, 0.1625, 0.08125", \
            "0.3625, 0.3125, 0.2375" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.141797, 0.202734, 0.319531", \
            "0.177344, 0.212891, 0.289062", \
            "0.355078, 0.360156, 0.375391" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.172266, 0.223047, 0.334766", \
            "0.263672, 0.299219, 0.385547", \
            "0.568359, 0.563281, 0.598828" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00517569, 0.00481559, 0.00540908" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00968565, 0.00938811, 0.00993342" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00398924, 0.00366567, 0.00428078" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00888001, 0.00858096, 0.00917376" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00384394;
      rise_capacitance : 0.00384387;
      fall_capacitance : 0.003844;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.05625, 0.0125, -0.05625", \
            "0.15625, 0.11875, 0.04375", \
            "0.43125, 0.35625, 0.26875" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.1, 0.0625, -0.01875", \
            "0.19375, 0.15625, 0.075", \
            "0.35625, 0.30625, 0.23125" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.141797, 0.202734, 0.319531", \
            "0.172266, 0.207813, 0.289062", \
            "0.344922, 0.35, 0.370312" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.172266, 0.223047, 0.334766", \
            "0.258594, 0.299219, 0.385547", \
            "0.563281, 0.558203, 0.59375" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00517569, 0.00481559, 0.00540908" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00968565, 0.00938811, 0.00993342" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00398924, 0.00366567, 0.00428078" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00888001, 0.00858096, 0.00917376" \
          );
        }
      }
    }
    pin (Q0) {
      direction : output;
      function : "IQ0";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_7x7) {
          values ( \
            "0.210535, 0.398089, 0.5435, 0.715794, 0.906537, 1.2127, 1.72633", \
            "0.21894, 0.40351, 0.546138, 0.7167, 0.907535, 1.21383, 1.72762", \
            "0.232654, 0.409671, 0.544897, 0.71119, 0.902061, 1.20871, 1.72278", \
            "0.250681, 0.417639, 0.542804, 0.702874, 0.893568, 1.20086, 1.71536", \
            "0.275614, 0.431927, 0.545919, 0.698465, 0.889042, 1.19698, 1.71196", \
            "0.314358, 0.4606, 0.563315, 0.707824, 0.89826, 1.20705, 1.72244", \
            "0.370589, 0.510233, 0.60413, 0.74245, 0.932986, 1.2422, 1.75814" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0593796, 0.341631, 0.464936, 0.584851, 0.770785, 1.1478, 1.87836", \
            "0.0592172, 0.335089, 0.458086, 0.579796, 0.768718, 1.14778, 1.87984", \
            "0.0588761, 0.318147, 0.440171, 0.566104, 0.762878, 1.14756, 1.879", \
            "0.0585643, 0.295537, 0.415357, 0.547059, 0.754458, 1.14557, 1.87832", \
            "0.0583889, 0.270607, 0.387751, 0.525695, 0.744896, 1.14546, 1.87881", \
            "0.0584356, 0.245883, 0.359517, 0.503824, 0.733852, 1.14425, 1.8782", \
            "0.0600426, 0.227696, 0.338025, 0.486534, 0.72672, 1.14251, 1.87757" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.664713, 0.905342, 1.00166, 1.13274, 1.32061, 1.6037, 2.05267", \
            "0.668583, 0.908731, 1.005, 1.13594, 1.32391, 1.60701, 2.05621", \
            "0.6709, 0.909497, 1.00569, 1.13664, 1.32455, 1.60761, 2.0566", \
            "0.67244, 0.90921, 1.00523, 1.13609, 1.32387, 1.60693, 2.05584", \
            "0.67893, 0.913431, 1.00934, 1.14, 1.32777, 1.6107, 2.05989", \
            "0.699178, 0.931276, 1.02704, 1.15766, 1.34524, 1.62831, 2.07718", \
            "0.742928, 0.97316, 1.06875, 1.19935, 1.3869, 1.6699, 2.11891" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.183216, 0.300373, 0.367808, 0.478827, 0.667861, 0.995653, 1.56241", \
            "0.181699, 0.29978, 0.36741, 0.478933, 0.667822, 0.995336, 1.56288", \
            "0.178099, 0.298385, 0.366448, 0.478313, 0.667406, 0.994839, 1.56153", \
            "0.172927, 0.296459, 0.365523, 0.477383, 0.666868, 0.993746, 1.56158", \
            "0.167272, 0.294288, 0.363745, 0.476622, 0.666366, 0.994774, 1.56172", \
            "0.161463, 0.292331, 0.362412, 0.475834, 0.666455, 0.994039, 1.56191", \
            "0.157056, 0.290553, 0.361503, 0.475248, 0.666068, 0.993255, 1.56103" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0205017, 0.0206965, 0.0207633, 0.0208196, 0.0208898, 0.0209222, 0.0210081", \
            "0.0204326, 0.0206362, 0.0207118, 0.0207644, 0.0208386, 0.0208801, 0.0209586", \
            "0.0203975, 0.0206147, 0.0207033, 0.0207604, 0.0208374, 0.0208754, 0.0209517", \
            "0.0204313, 0.0206583, 0.0207581, 0.0208202, 0.0208974, 0.0209376, 0.0210232", \
            "0.0205798, 0.0208187, 0.0209229, 0.0209876, 0.0210756, 0.0211224, 0.0212102", \
            "0.0209334, 0.0211977, 0.0212953, 0.0213683, 0.021459, 0.021517, 0.021618", \
            "0.021509, 0.0218559, 0.0219447, 0.0220227, 0.0221189, 0.0221822, 0.0222872" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0203091, 0.0195245, 0.0196312, 0.0197571, 0.019753, 0.0197495, 0.0197552", \
            "0.0202144, 0.0194317, 0.0195867, 0.0197047, 0.019702, 0.0196994, 0.0197051", \
            "0.020133, 0.0193551, 0.0195899, 0.0196965, 0.0196952, 0.0196959, 0.0197033", \
            "0.0200937, 0.0193211, 0.0196658, 0.0197601, 0.0197607, 0.0197648, 0.0197751", \
            "0.0201199, 0.0194684, 0.0198599, 0.0199407, 0.0199449, 0.0199522, 0.0199653", \
            "0.0202036, 0.0199348, 0.0202592, 0.0203259, 0.0203334, 0.0203455, 0.0203609", \
            "0.0201348, 0.0206748, 0.020938, 0.0209915, 0.0210007, 0.021015, 0.0210333" \
          );
        }
      }
    }
    pin (Q1) {
      direction : output;
      function : "IQ1";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_7x7) {
          values ( \
            "0.210681, 0.398675, 0.540287, 0.706375, 0.89574, 1.20197, 1.71582", \
            "0.218995, 0.404144, 0.543162, 0.707834, 0.897276, 1.2037, 1.71752", \
            "0.232439, 0.410394, 0.542543, 0.703498, 0.893062, 1.19985, 1.71402", \
            "0.250017, 0.418482, 0.541161, 0.696654, 0.886181, 1.19346, 1.70812", \
            "0.274328, 0.432864, 0.544962, 0.693757, 0.883309, 1.19128, 1.70633", \
            "0.312288, 0.461618, 0.562944, 0.704534, 0.894143, 1.20285, 1.7183", \
            "0.367766, 0.51127, 0.604139, 0.740193, 0.929958, 1.23913, 1.75508" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0630657, 0.336463, 0.453744, 0.57369, 0.763319, 1.14533, 1.87738", \
            "0.0629669, 0.330443, 0.447383, 0.569079, 0.761458, 1.14619, 1.87933", \
            "0.0625556, 0.314629, 0.430768, 0.556839, 0.756263, 1.14592, 1.87827", \
            "0.0621415, 0.293319, 0.407872, 0.539153, 0.748711, 1.14391, 1.87754", \
            "0.0618126, 0.269784, 0.382036, 0.519579, 0.740004, 1.14416, 1.87818", \
            "0.0615498, 0.246342, 0.355737, 0.498937, 0.730291, 1.14288, 1.87794", \
            "0.0629072, 0.22919, 0.335809, 0.482733, 0.723721, 1.14158, 1.87697" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.649093, 0.88761, 0.983523, 1.11434, 1.30209, 1.58515, 2.03424", \
            "0.653476, 0.891463, 0.987331, 1.1181, 1.30591, 1.58902, 2.0381", \
            "0.656826, 0.89349, 0.989371, 1.12007, 1.30791, 1.59097, 2.03988", \
            "0.660055, 0.894974, 0.99074, 1.12149, 1.30916, 1.59213, 2.04121", \
            "0.668372, 0.901055, 0.996774, 1.12742, 1.31514, 1.59812, 2.04718", \
            "0.690127, 0.920615, 1.01634, 1.14698, 1.33462, 1.61774, 2.06671", \
            "0.734944, 0.963684, 1.05945, 1.19012, 1.37778, 1.66081, 2.1098" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.180018, 0.300086, 0.367571, 0.479073, 0.668472, 0.995762, 1.56319", \
            "0.178641, 0.299415, 0.367342, 0.478776, 0.668412, 0.995252, 1.56243", \
            "0.175332, 0.29835, 0.366374, 0.478297, 0.668152, 0.995, 1.56226", \
            "0.170699, 0.296746, 0.365531, 0.47805, 0.667513, 0.99444, 1.56247", \
            "0.165419, 0.29493, 0.364493, 0.477078, 0.667136, 0.994723, 1.56154", \
            "0.16051, 0.293188, 0.363162, 0.476405, 0.666867, 0.994044, 1.56254", \
            "0.156991, 0.29212, 0.362307, 0.475778, 0.666028, 0.993218, 1.5614" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0205017, 0.0206965, 0.0207633, 0.0208196, 0.0208898, 0.0209222, 0.0210081", \
            "0.0204326, 0.0206362, 0.0207118, 0.0207644, 0.0208386, 0.0208801, 0.0209586", \
            "0.0203975, 0.0206147, 0.0207033, 0.0207604, 0.0208374, 0.0208754, 0.0209517", \
            "0.0204313, 0.0206583, 0.0207581, 0.0208202, 0.0208974, 0.0209376, 0.0210232", \
            "0.0205798, 0.0208187, 0.0209229, 0.0209876, 0.0210756, 0.0211224, 0.0212102", \
            "0.0209334, 0.0211977, 0.0212953, 0.0213683, 0.021459, 0.021517, 0.021618", \
            "0.021509, 0.0218559, 0.0219447, 0.0220227, 0.0221189, 0.0221822, 0.0222872" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0203091, 0.0195245, 0.0196312, 0.0197571, 0.019753, 0.0197495, 0.0197552", \
            "0.0202144, 0.0194317, 0.0195867, 0.0197047, 0.019702, 0.0196994, 0.0197051", \
            "0.020133, 0.0193551, 0.0195899, 0.0196965, 0.0196952, 0.0196959, 0.0197033", \
            "0.0200937, 0.0193211, 0.0196658, 0.0197601, 0.0197607, 0.0197648, 0.0197751", \
            "0.0201199, 0.0194684, 0.0198599, 0.0199407, 0.0199449, 0.0199522, 0.0199653", \
            "0.0202036, 0.0199348, 0.0202592, 0.0203259, 0.0203334, 0.0203455, 0.0203609", \
            "0.0201348, 0.0206748, 0.020938, 0.0209915, 0.0210007, 0.021015, 0.0210333" \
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
