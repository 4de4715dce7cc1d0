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
    area : 67.7376;
    cell_leakage_power : 1.5522;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 1.51024;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 1.40577;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 1.74885;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 1.16718;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 1.69862;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 1.59415;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 1.93723;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 1.35556;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00649324;
      rise_capacitance : 0.00648757;
      fall_capacitance : 0.00649892;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.198707, 0.305664, 0.53125" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.253867, 0.262598, 0.364583" \
          );
        }
      }
      internal_power () {
        rise_power (clock_energy_7) {
          values ( \
            "0.0047896, 0.00471958, 0.00464138, 0.00457578, 0.00452923, 0.00450691, 0.00452332" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.010685, 0.0106247, 0.010557, 0.0104981, 0.0104467, 0.0104151, 0.010428" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00388071;
      rise_capacitance : 0.00388066;
      fall_capacitance : 0.00388076;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.05, 0, -0.0625", \
            "0.15, 0.10625, 0.0375", \
            "0.40625, 0.3375, 0.2625" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.09375, 0.05, -0.01875", \
            "0.1875, 0.15, 0.0875", \
            "0.3375, 0.29375, 0.24375" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.162109, 0.217969, 0.314453", \
            "0.167187, 0.212891, 0.289062", \
            "0.324609, 0.344922, 0.380469" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.177344, 0.233203, 0.334766", \
            "0.243359, 0.289062, 0.390625", \
            "0.482031, 0.5125, 0.614062" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00513405, 0.00476631, 0.00535759" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00967326, 0.00936907, 0.00991535" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00400417, 0.00367416, 0.00428761" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00889715, 0.00859158, 0.00918387" \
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
            "0.212406, 0.35784, 0.455312, 0.596414, 0.786798, 1.09555, 1.611", \
            "0.220576, 0.365402, 0.462013, 0.602395, 0.792769, 1.10156, 1.61722", \
            "0.233929, 0.377519, 0.472486, 0.611494, 0.801867, 1.11083, 1.62646", \
            "0.251518, 0.393616, 0.4866, 0.624014, 0.814304, 1.12344, 1.63923", \
            "0.275826, 0.416735, 0.508212, 0.644564, 0.83486, 1.14413, 1.65993", \
            "0.313614, 0.455018, 0.547839, 0.685366, 0.875833, 1.18501, 1.70087", \
            "0.368826, 0.51772, 0.620993, 0.76805, 0.958994, 1.26756, 1.78289" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0593032, 0.237256, 0.348436, 0.494191, 0.730547, 1.14298, 1.87959", \
            "0.0593302, 0.235502, 0.346234, 0.492313, 0.72966, 1.14329, 1.87867", \
            "0.0593134, 0.231895, 0.342021, 0.48902, 0.727754, 1.14378, 1.87834", \
            "0.0592816, 0.227702, 0.336921, 0.484536, 0.725888, 1.14327, 1.87822", \
            "0.0592835, 0.224861, 0.333114, 0.481965, 0.724407, 1.14295, 1.8793", \
            "0.0592656, 0.227665, 0.336841, 0.484552, 0.725887, 1.14301, 1.87758", \
            "0.0608485, 0.249941, 0.364702, 0.507331, 0.737729, 1.14439, 1.87868" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.599627, 0.830382, 0.926136, 1.05675, 1.2444, 1.52747, 1.97666", \
            "0.606077, 0.836846, 0.932538, 1.06304, 1.25073, 1.53373, 1.98299", \
            "0.616143, 0.846513, 0.942133, 1.0727, 1.26041, 1.54334, 1.99259", \
            "0.629477, 0.859418, 0.954965, 1.08553, 1.27314, 1.55613, 2.00502", \
            "0.650103, 0.879589, 0.975249, 1.10576, 1.2933, 1.57632, 2.0254", \
            "0.688659, 0.918524, 1.0141, 1.14448, 1.33209, 1.61506, 2.06399", \
            "0.761641, 0.99318, 1.08904, 1.21961, 1.40725, 1.69039, 2.1395" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.159723, 0.291748, 0.362252, 0.475802, 0.666576, 0.993855, 1.563", \
            "0.159303, 0.291619, 0.361887, 0.475696, 0.666325, 0.994042, 1.56216", \
            "0.158295, 0.291311, 0.361985, 0.475716, 0.666334, 0.994537, 1.56186", \
            "0.157177, 0.29095, 0.361699, 0.475431, 0.666278, 0.994223, 1.56188", \
            "0.156374, 0.290455, 0.361622, 0.475446, 0.666326, 0.992959, 1.56266", \
            "0.156696, 0.290516, 0.361411, 0.475287, 0.666257, 0.993002, 1.56136", \
            "0.161577, 0.292016, 0.362402, 0.476043, 0.666066, 0.993834, 1.56184" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0201211, 0.0204542, 0.0205638, 0.0206547, 0.0207472, 0.0207963, 0.0208904", \
            "0.0200696, 0.020405, 0.0205201, 0.0206144, 0.0206992, 0.0207556, 0.020847", \
            "0.0200803, 0.0204163, 0.0205413, 0.0206327, 0.0207263, 0.020775, 0.0208686", \
            "0.0201752, 0.0205, 0.020637, 0.0207374, 0.0208289, 0.0208839, 0.0209756", \
            "0.0203908, 0.0207011, 0.0208405, 0.0209441, 0.0210478, 0.0210998, 0.0212067", \
            "0.0208159, 0.0211334, 0.0212676, 0.0213783, 0.0214885, 0.0215535, 0.0216604", \
            "0.0214063, 0.0218978, 0.0220177, 0.0221198, 0.0222451, 0.0223258, 0.0224406" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0201708, 0.0195836, 0.0196741, 0.0197727, 0.0197701, 0.0197658, 0.0197686", \
            "0.0200971, 0.0195054, 0.0196331, 0.0197267, 0.0197246, 0.0197207, 0.0197234", \
            "0.0200635, 0.0194623, 0.019655, 0.0197416, 0.0197386, 0.0197353, 0.0197391", \
            "0.0200873, 0.0194705, 0.0197645, 0.0198427, 0.0198383, 0.0198357, 0.0198395", \
            "0.0201874, 0.0196494, 0.0200055, 0.020074, 0.0200685, 0.0200659, 0.0200699", \
            "0.020337, 0.0201496, 0.0204735, 0.0205337, 0.0205263, 0.0205215, 0.0205254", \
            "0.0202078, 0.0209538, 0.0212625, 0.0213173, 0.0213078, 0.0213007, 0.0213011" \
          );
        }
      }
    }
  }
  cell (spire_plf2_1) {
    area : 111.2832;
    cell_leakage_power : 3.02702;
    leakage_power () {
      when : "!CLK&!D0&!Q0&!D1&!Q1";
      value : 3.01381;
    }
    leakage_power () {
      when : "!CLK&!D0&Q0&!D1&Q1";
      value : 2.80487;
    }
    leakage_power () {
      when : "!CLK&D0&!Q0&D1&!Q1";
      value : 3.49103;
    }
    leakage_power () {
      when : "!CLK&D0&Q0&D1&Q1";
      value : 2.32769;
    }
    leakage_power () {
      when : "CLK&!D0&!Q0&!D1&!Q1";
      value : 3.24916;
    }
    leakage_power () {
      when : "CLK&!D0&Q0&!D1&Q1";
      value : 3.04022;
    }
    leakage_power () {
      when : "CLK&D0&!Q0&D1&!Q1";
      value : 3.72637;
    }
    leakage_power () {
      when : "CLK&D0&Q0&D1&Q1";
      value : 2.56303;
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
      capacitance : 0.0106059;
      rise_capacitance : 0.0105956;
      fall_capacitance : 0.0106162;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.198707, 0.305664, 0.541667" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.246385, 0.270508, 0.408203" \
          );
        }
      }
      internal_power () {
        rise_power (clock_energy_7) {
          values ( \
            "0.00705671, 0.00699382, 0.00692153, 0.00685217, 0.00679219, 0.00676038, 0.0067948" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.0158354, 0.0157907, 0.0157307, 0.0156687, 0.0156015, 0.0155536, 0.0156053" \
          );
        }
      }
    }
    pin (D0) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00388137;
      rise_capacitance : 0.00388133;
      fall_capacitance : 0.0038814;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.05, 0.00625, -0.0625", \
            "0.15, 0.10625, 0.0375", \
            "0.41875, 0.34375, 0.2625" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.1, 0.0625, 0.00625", \
            "0.19375, 0.15625, 0.10625", \
            "0.35625, 0.30625, 0.2625" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.146875, 0.202734, 0.304297", \
            "0.172266, 0.212891, 0.289062", \
            "0.339844, 0.355078, 0.385547" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.172266, 0.223047, 0.329687", \
            "0.253516, 0.299219, 0.400781", \
            "0.532812, 0.553125, 0.644531" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00511744, 0.00475913, 0.00535332" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0096563, 0.00936049, 0.00990744" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00399192, 0.00366876, 0.00428327" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00888212, 0.00858306, 0.00917581" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.0038439;
      rise_capacitance : 0.00384384;
      fall_capacitance : 0.00384395;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.05, 0.00625, -0.05625", \
            "0.15625, 0.1125, 0.04375", \
            "0.425, 0.35, 0.26875" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.1, 0.05625, 0.00625", \
            "0.19375, 0.15625, 0.09375", \
            "0.35, 0.30625, 0.25625" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.146875, 0.202734, 0.304297", \
            "0.167187, 0.207813, 0.283984", \
            "0.334766, 0.35, 0.380469" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.172266, 0.223047, 0.329687", \
            "0.253516, 0.294141, 0.400781", \
            "0.532812, 0.553125, 0.644531" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00511744, 0.00475913, 0.00535332" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0096563, 0.00936049, 0.00990744" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00399192, 0.00366876, 0.00428327" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00888212, 0.00858306, 0.00917581" \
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
            "0.210462, 0.380197, 0.50751, 0.669762, 0.86068, 1.16788, 1.6821", \
            "0.218859, 0.386777, 0.512256, 0.673191, 0.864113, 1.17138, 1.68583", \
            "0.232508, 0.396772, 0.518427, 0.676857, 0.867642, 1.17505, 1.68974", \
            "0.250365, 0.410445, 0.527694, 0.683104, 0.873882, 1.18157, 1.69638", \
            "0.274992, 0.431273, 0.54452, 0.697241, 0.888106, 1.19604, 1.711", \
            "0.313181, 0.468351, 0.58092, 0.733359, 0.924212, 1.23233, 1.74715", \
            "0.368674, 0.534076, 0.658727, 0.820857, 1.01219, 1.31941, 1.83394" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0591508, 0.300468, 0.421443, 0.552266, 0.757349, 1.14723, 1.87929", \
            "0.0590772, 0.296218, 0.416821, 0.548655, 0.755743, 1.14664, 1.87923", \
            "0.0589923, 0.287706, 0.407239, 0.541436, 0.752422, 1.14544, 1.87941", \
            "0.0588469, 0.277913, 0.396341, 0.53268, 0.74848, 1.14495, 1.87895", \
            "0.0587511, 0.269271, 0.386516, 0.525251, 0.744609, 1.1456, 1.87899", \
            "0.0587018, 0.267785, 0.385097, 0.523816, 0.744164, 1.14571, 1.87929", \
            "0.0605019, 0.294481, 0.416434, 0.549261, 0.756841, 1.14662, 1.87915" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.640993, 0.877938, 0.974009, 1.10496, 1.29279, 1.57589, 2.02498", \
            "0.646254, 0.882787, 0.978857, 1.10971, 1.29757, 1.58059, 2.02979", \
            "0.653112, 0.889099, 0.985196, 1.11597, 1.30372, 1.58668, 2.03592", \
            "0.662944, 0.897878, 0.993813, 1.12447, 1.31223, 1.59528, 2.04437", \
            "0.679632, 0.913599, 1.00956, 1.14027, 1.32791, 1.61088, 2.06002", \
            "0.714782, 0.948407, 1.04428, 1.17491, 1.36257, 1.64563, 2.0948", \
            "0.787798, 1.02377, 1.11965, 1.25037, 1.43809, 1.72102, 2.1701" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.174809, 0.297076, 0.365817, 0.477859, 0.667179, 0.994508, 1.56188", \
            "0.173746, 0.296718, 0.365644, 0.477737, 0.667159, 0.995057, 1.56302", \
            "0.171828, 0.296066, 0.364798, 0.477105, 0.666933, 0.993926, 1.56301", \
            "0.169182, 0.295125, 0.364342, 0.476813, 0.666694, 0.993592, 1.56274", \
            "0.166936, 0.294107, 0.363744, 0.476711, 0.667034, 0.994783, 1.56269", \
            "0.166151, 0.29387, 0.363585, 0.476654, 0.666881, 0.994368, 1.56227", \
            "0.171216, 0.295677, 0.364713, 0.477318, 0.667116, 0.994987, 1.56314" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0203703, 0.0206147, 0.0206845, 0.0207414, 0.0208155, 0.0208572, 0.0209365", \
            "0.0203142, 0.0205622, 0.0206362, 0.0206962, 0.0207738, 0.0208143, 0.020894", \
            "0.0203106, 0.0205599, 0.0206483, 0.0207142, 0.0207862, 0.0208277, 0.0209151", \
            "0.0203857, 0.0206298, 0.0207348, 0.0207972, 0.0208784, 0.0209178, 0.0210097", \
            "0.0205797, 0.0208245, 0.0209305, 0.0210009, 0.0210874, 0.0211386, 0.0212302", \
            "0.02098, 0.0212568, 0.0213619, 0.0214299, 0.0215219, 0.0215854, 0.0216809", \
            "0.0214869, 0.0220373, 0.0221304, 0.0221949, 0.0222968, 0.0223683, 0.0224795" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0202142, 0.0194786, 0.0195743, 0.019689, 0.0196904, 0.0196909, 0.0197001", \
            "0.0201315, 0.019394, 0.019533, 0.0196422, 0.0196434, 0.0196458, 0.0196547", \
            "0.0200736, 0.019333, 0.0195478, 0.0196486, 0.0196504, 0.0196543, 0.0196643", \
            "0.0200683, 0.0193177, 0.0196469, 0.0197372, 0.0197404, 0.0197458, 0.0197568", \
            "0.0201328, 0.0194828, 0.019875, 0.0199555, 0.0199589, 0.0199656, 0.0199778", \
            "0.0202371, 0.0199805, 0.0203315, 0.0203996, 0.0204027, 0.0204093, 0.0204216", \
            "0.0200222, 0.0207974, 0.0211229, 0.0211814, 0.0211788, 0.0211824, 0.0211928" \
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
            "0.210306, 0.380952, 0.505466, 0.662704, 0.852403, 1.15962, 1.67398", \
            "0.21864, 0.387532, 0.510353, 0.666527, 0.85618, 1.16352, 1.67798", \
            "0.232151, 0.397615, 0.516837, 0.670762, 0.860422, 1.16784, 1.68257", \
            "0.249828, 0.411401, 0.526478, 0.677776, 0.86744, 1.17512, 1.69001", \
            "0.274261, 0.432398, 0.543713, 0.692597, 0.882395, 1.19033, 1.70532", \
            "0.31245, 0.469722, 0.580462, 0.729051, 0.918834, 1.22692, 1.74183", \
            "0.368392, 0.535794, 0.658221, 0.815562, 1.0056, 1.31274, 1.82733" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0619283, 0.297797, 0.413107, 0.543807, 0.751167, 1.14534, 1.87853", \
            "0.0618905, 0.293852, 0.408768, 0.539991, 0.749741, 1.1452, 1.87894", \
            "0.0618046, 0.285895, 0.400185, 0.533817, 0.746802, 1.14419, 1.87906", \
            "0.0616542, 0.276755, 0.390096, 0.525947, 0.743249, 1.14371, 1.87868", \
            "0.0615827, 0.268596, 0.381012, 0.518834, 0.73996, 1.14421, 1.87869", \
            "0.0615745, 0.267353, 0.379675, 0.517366, 0.739566, 1.14428, 1.87874", \
            "0.063631, 0.293172, 0.409399, 0.54147, 0.750983, 1.14517, 1.87887" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.627587, 0.862733, 0.958611, 1.08933, 1.27712, 1.5602, 2.00921", \
            "0.633141, 0.867905, 0.963811, 1.09447, 1.28225, 1.56532, 2.01452", \
            "0.640824, 0.874971, 0.970769, 1.10143, 1.28917, 1.57207, 2.02141", \
            "0.651353, 0.884546, 0.980278, 1.11096, 1.29867, 1.58166, 2.0309", \
            "0.668853, 0.901284, 0.996977, 1.12764, 1.31534, 1.59836, 2.04755", \
            "0.704461, 0.936534, 1.03232, 1.16288, 1.35057, 1.63367, 2.0828", \
            "0.77691, 1.01096, 1.10672, 1.23729, 1.425, 1.70803, 2.15718" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.172205, 0.297267, 0.366003, 0.478005, 0.667566, 0.994537, 1.56267", \
            "0.171316, 0.296932, 0.365914, 0.47782, 0.667401, 0.994979, 1.56331", \
            "0.169244, 0.29649, 0.365423, 0.477566, 0.667249, 0.994539, 1.56324", \
            "0.167334, 0.295697, 0.364953, 0.477392, 0.667039, 0.994278, 1.56319", \
            "0.16532, 0.294989, 0.36442, 0.477063, 0.666659, 0.994783, 1.56313", \
            "0.164672, 0.294777, 0.364087, 0.476628, 0.666425, 0.994374, 1.5622", \
            "0.16918, 0.296296, 0.365298, 0.477572, 0.667583, 0.995008, 1.56348" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0203703, 0.0206147, 0.0206845, 0.0207414, 0.0208155, 0.0208572, 0.0209365", \
            "0.0203142, 0.0205622, 0.0206362, 0.0206962, 0.0207738, 0.0208143, 0.020894", \
            "0.0203106, 0.0205599, 0.0206483, 0.0207142, 0.0207862, 0.0208277, 0.0209151", \
            "0.0203857, 0.0206298, 0.0207348, 0.0207972, 0.0208784, 0.0209178, 0.0210097", \
            "0.0205797, 0.0208245, 0.0209305, 0.0210009, 0.0210874, 0.0211386, 0.0212302", \
            "0.02098, 0.0212568, 0.0213619, 0.0214299, 0.0215219, 0.0215854, 0.0216809", \
            "0.0214869, 0.0220373, 0.0221304, 0.0221949, 0.0222968, 0.0223683, 0.0224795" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0202142, 0.0194786, 0.0195743, 0.019689, 0.0196904, 0.0196909, 0.0197001", \
            "0.0201315, 0.019394, 0.019533, 0.0196422, 0.0196434, 0.0196458, 0.0196547", \
            "0.0200736, 0.019333, 0.0195478, 0.0196486, 0.0196504, 0.0196543, 0.0196643", \
            "0.0200683, 0.0193177, 0.0196469, 0.0197372, 0.0197404, 0.0197458, 0.0197568", \
            "0.0201328, 0.0194828, 0.019875, 0.0199555, 0.0199589, 0.0199656, 0.0199778", \
            "0.0202371, 0.0199805, 0.0203315, 0.0203996, 0.0204027, 0.0204093, 0.0204216", \
            "0.0200222, 0.0207974, 0.0211229, 0.0211814, 0.0211788, 0.0211824, 0.0211928" \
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
