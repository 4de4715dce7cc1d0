/* written by char/char.tcl from the extracted netlists; do not edit */
library (spire_slow_1p08V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.08;
  default_max_transition : 0.4;
  operating_conditions (spire_slow_1p08V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.08;
  }
  default_operating_conditions : spire_slow_1p08V_m40C;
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
    cell_leakage_power : 0.0180012;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 0.0153983;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 0.0160722;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 0.0154075;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 0.0160628;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 0.0199299;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 0.0206043;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 0.0199397;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 0.0205945;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00648845;
      rise_capacitance : 0.00648828;
      fall_capacitance : 0.00648863;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.385146, 0.503418, 0.713542" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.530717, 0.531543, 0.591406" \
          );
        }
      }
      internal_power () {
        rise_power (clock_energy_7) {
          values ( \
            "0.0139866, 0.0139287, 0.0138435, 0.0137441, 0.013614, 0.0133441, 0.0125887" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.0155244, 0.0154895, 0.0154464, 0.0154097, 0.0153713, 0.0153378, 0.015352" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00389414;
      rise_capacitance : 0.003894;
      fall_capacitance : 0.00389429;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.03125, -0.01875, -0.13125", \
            "0.15, 0.09375, -0.0125", \
            "0.4, 0.34375, 0.2375" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.04375, -0.0125, -0.125", \
            "0.15625, 0.10625, -0.00625", \
            "0.35, 0.3, 0.20625" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.390625, 0.451562, 0.573438", \
            "0.299219, 0.360156, 0.476953", \
            "0.385547, 0.426172, 0.517578" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.400781, 0.461719, 0.578516", \
            "0.405859, 0.461719, 0.568359", \
            "0.629297, 0.680078, 0.781641" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00462648, 0.00410579, 0.00395203" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00942875, 0.00898222, 0.00883923" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00423557, 0.00375599, 0.00361979" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00913761, 0.00868587, 0.00856005" \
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
            "0.370354, 0.510492, 0.586082, 0.707139, 0.888494, 1.18508, 1.67973", \
            "0.379383, 0.519621, 0.595108, 0.715961, 0.897282, 1.19392, 1.68862", \
            "0.393972, 0.534434, 0.609695, 0.730112, 0.911456, 1.20809, 1.70284", \
            "0.412441, 0.5532, 0.628229, 0.748061, 0.929368, 1.22608, 1.72069", \
            "0.437266, 0.578459, 0.653143, 0.772236, 0.95346, 1.2503, 1.74507", \
            "0.475449, 0.617196, 0.691537, 0.809677, 0.99087, 1.28786, 1.78271", \
            "0.532057, 0.674262, 0.748312, 0.865706, 1.04689, 1.34401, 1.83889" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0694746, 0.196144, 0.28882, 0.429698, 0.668362, 1.07257, 1.7689", \
            "0.0696646, 0.196015, 0.288364, 0.429276, 0.668071, 1.07278, 1.76861", \
            "0.0699211, 0.195578, 0.287503, 0.428465, 0.667425, 1.07334, 1.76872", \
            "0.0703274, 0.195094, 0.286515, 0.427175, 0.666565, 1.07281, 1.76878", \
            "0.0708158, 0.194707, 0.285292, 0.426083, 0.666004, 1.07297, 1.76872", \
            "0.0714823, 0.194258, 0.28385, 0.424873, 0.664964, 1.07286, 1.76861", \
            "0.0720745, 0.194147, 0.28283, 0.423673, 0.664102, 1.07269, 1.76861" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.741782, 0.930006, 1.00905, 1.11988, 1.28472, 1.54194, 1.96007", \
            "0.750598, 0.938963, 1.018, 1.12884, 1.29367, 1.55092, 1.96903", \
            "0.764895, 0.953492, 1.03251, 1.14335, 1.30817, 1.56541, 1.98359", \
            "0.783107, 0.971892, 1.05104, 1.1619, 1.32672, 1.58401, 2.00198", \
            "0.807783, 0.99699, 1.07619, 1.18706, 1.35191, 1.60919, 2.02733", \
            "0.846211, 1.03591, 1.11516, 1.22613, 1.39104, 1.64825, 2.0665", \
            "0.903794, 1.09387, 1.17327, 1.28426, 1.4492, 1.70643, 2.12466" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.120134, 0.228928, 0.294215, 0.400283, 0.581354, 0.893365, 1.43069", \
            "0.120142, 0.228973, 0.294317, 0.400334, 0.581385, 0.89351, 1.43127", \
            "0.120224, 0.229046, 0.294476, 0.400432, 0.58126, 0.893379, 1.43129", \
            "0.120235, 0.229155, 0.29455, 0.400641, 0.581204, 0.893572, 1.43051", \
            "0.120184, 0.229481, 0.294625, 0.40084, 0.58156, 0.893564, 1.43109", \
            "0.120159, 0.229933, 0.294925, 0.401029, 0.581306, 0.893519, 1.43126", \
            "0.120081, 0.230193, 0.295188, 0.401164, 0.581637, 0.893608, 1.43121" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0225429, 0.0228125, 0.0229319, 0.0230946, 0.0232131, 0.0233307, 0.0235037", \
            "0.0224563, 0.022728, 0.0228648, 0.0230285, 0.0231462, 0.0232633, 0.0234476", \
            "0.0224056, 0.0226845, 0.0228501, 0.0230127, 0.023136, 0.0232449, 0.023431", \
            "0.0224076, 0.0226946, 0.0229097, 0.0230679, 0.0231923, 0.0233, 0.0234683", \
            "0.0224713, 0.02283, 0.0230754, 0.0232264, 0.0233506, 0.0234582, 0.0236316", \
            "0.0226825, 0.0233123, 0.0235376, 0.0236777, 0.023803, 0.0239116, 0.0240884", \
            "0.0230822, 0.0245577, 0.0247509, 0.0248815, 0.0250095, 0.0251217, 0.0253019" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0216057, 0.0217678, 0.0218965, 0.0219672, 0.0219875, 0.0219936, 0.021999", \
            "0.0215061, 0.0216635, 0.0218197, 0.0218878, 0.0219072, 0.0219153, 0.0219186", \
            "0.0214348, 0.0215835, 0.0217894, 0.0218543, 0.0218731, 0.0218808, 0.0218858", \
            "0.0214139, 0.0215429, 0.0218364, 0.0218976, 0.021916, 0.021923, 0.0219291", \
            "0.021447, 0.0216586, 0.0220086, 0.0220648, 0.0220816, 0.0220889, 0.0220957", \
            "0.0215742, 0.0222047, 0.0225164, 0.0225687, 0.0225845, 0.0225919, 0.0225988", \
            "0.0215839, 0.0235617, 0.0238248, 0.0238738, 0.0238895, 0.023896, 0.0239016" \
          );
        }
      }
    }
  }
  cell (spire_pl2_1) {
    area : 224.9856;
    cell_leakage_power : 0.0365357;
    leakage_power () {
      when : "!CLK&!D0&!Q0&!D1&!Q1";
      value : 0.0313187;
    }
    leakage_power () {
      when : "!CLK&!D0&Q0&!D1&Q1";
      value : 0.0326663;
    }
    leakage_power () {
      when : "!CLK&D0&!Q0&D1&!Q1";
      value : 0.0313372;
    }
    leakage_power () {
      when : "!CLK&D0&Q0&D1&Q1";
      value : 0.0326474;
    }
    leakage_power () {
      when : "CLK&!D0&!Q0&!D1&!Q1";
      value : 0.0404046;
    }
    leakage_power () {
      when : "CLK&!D0&Q0&!D1&Q1";
      value : 0.0417534;
    }
    leakage_power () {
      when : "CLK&D0&!Q0&D1&!Q1";
      value : 0.0404241;
    }
    leakage_power () {
      when : "CLK&D0&Q0&D1&Q1";
      value : 0.0417339;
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
      capacitance : 0.013849;
      rise_capacitance : 0.0138379;
      fall_capacitance : 0.01386;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.337545, 0.468262, 0.682292" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.553164, 0.539453, 0.64375" \
          );
        }
      }
      internal_power () {
        rise_power (clock_energy_7) {
          values ( \
            "0.0243703, 0.0243035, 0.0242083, 0.0240772, 0.0238707, 0.0234202, 0.0220616" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.0234114, 0.0233874, 0.0233561, 0.0233265, 0.0233074, 0.0232987, 0.0233592" \
          );
        }
      }
    }
    pin (D0) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00389451;
      rise_capacitance : 0.00389438;
      fall_capacitance : 0.00389464;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.05, -0.00625, -0.11875", \
            "0.16875, 0.1125, 0", \
            "0.43125, 0.36875, 0.25625" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.0625, 0.00625, -0.11875", \
            "0.175, 0.11875, 0.00625", \
            "0.375, 0.31875, 0.21875" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.380469, 0.446484, 0.573438", \
            "0.278906, 0.344922, 0.466797", \
            "0.360156, 0.405859, 0.502344" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.385547, 0.451562, 0.573438", \
            "0.360156, 0.426172, 0.542969", \
            "0.568359, 0.629297, 0.735938" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00462094, 0.00410475, 0.00395217" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00940237, 0.00895965, 0.00881873" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00420015, 0.00372542, 0.0035931" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00909015, 0.00864183, 0.00851706" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00384449;
      rise_capacitance : 0.00384436;
      fall_capacitance : 0.00384463;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.05, -0.00625, -0.1125", \
            "0.16875, 0.1125, 0", \
            "0.43125, 0.36875, 0.25625" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.0625, 0.00625, -0.1125", \
            "0.175, 0.11875, 0.00625", \
            "0.375, 0.31875, 0.21875" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.380469, 0.446484, 0.573438", \
            "0.278906, 0.344922, 0.466797", \
            "0.355078, 0.405859, 0.497266" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.385547, 0.451562, 0.573438", \
            "0.360156, 0.426172, 0.542969", \
            "0.568359, 0.629297, 0.735938" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00462094, 0.00410475, 0.00395217" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00940237, 0.00895965, 0.00881873" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00420015, 0.00372542, 0.0035931" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00909015, 0.00864183, 0.00851706" \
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
            "0.317725, 0.459434, 0.53278, 0.646729, 0.827251, 1.12458, 1.61963", \
            "0.328569, 0.470342, 0.543677, 0.657657, 0.838155, 1.13549, 1.63051", \
            "0.3454, 0.487196, 0.560543, 0.674455, 0.854954, 1.15229, 1.64737", \
            "0.365801, 0.507741, 0.58109, 0.694863, 0.875321, 1.17269, 1.66773", \
            "0.392575, 0.534633, 0.607951, 0.721518, 0.901929, 1.19934, 1.69447", \
            "0.433383, 0.57555, 0.648854, 0.762201, 0.94252, 1.24001, 1.73507", \
            "0.494266, 0.636395, 0.709687, 0.822795, 1.00307, 1.30066, 1.79589" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0695818, 0.191765, 0.277347, 0.418341, 0.659794, 1.07138, 1.76862", \
            "0.0696711, 0.191761, 0.277329, 0.418333, 0.66, 1.07127, 1.76839", \
            "0.0696281, 0.191799, 0.277278, 0.418123, 0.659918, 1.07138, 1.76787", \
            "0.0698038, 0.191842, 0.277125, 0.417805, 0.659543, 1.07101, 1.76854", \
            "0.069791, 0.191985, 0.276983, 0.417572, 0.659468, 1.07065, 1.76847", \
            "0.0698769, 0.192216, 0.276836, 0.417367, 0.658899, 1.07109, 1.76847", \
            "0.0699032, 0.192388, 0.276738, 0.417084, 0.65878, 1.071, 1.76763" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.678133, 0.870451, 0.950167, 1.06146, 1.22659, 1.484, 1.90216", \
            "0.68895, 0.881236, 0.960962, 1.07226, 1.23743, 1.49481, 1.91305", \
            "0.705605, 0.897966, 0.977737, 1.08907, 1.25422, 1.51163, 1.92986", \
            "0.725934, 0.918497, 0.998265, 1.10967, 1.27481, 1.53226, 1.95044", \
            "0.752759, 0.945609, 1.02543, 1.13685, 1.30206, 1.5595, 1.97771", \
            "0.794003, 0.987088, 1.06708, 1.17856, 1.34381, 1.60131, 2.01951", \
            "0.855532, 1.04894, 1.12897, 1.24055, 1.40584, 1.66335, 2.08144" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.119614, 0.232122, 0.296673, 0.402049, 0.582057, 0.894384, 1.43042", \
            "0.119611, 0.232163, 0.296652, 0.401925, 0.582342, 0.894367, 1.43075", \
            "0.119538, 0.232248, 0.296775, 0.402263, 0.582389, 0.89439, 1.43148", \
            "0.119436, 0.232603, 0.296978, 0.402415, 0.582113, 0.893438, 1.43031", \
            "0.119154, 0.232865, 0.297304, 0.402576, 0.582559, 0.893734, 1.43155", \
            "0.118883, 0.233438, 0.297595, 0.402701, 0.582635, 0.89409, 1.43048", \
            "0.118537, 0.233899, 0.298073, 0.403007, 0.582834, 0.894323, 1.4314" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0213365, 0.0216629, 0.0217618, 0.0218513, 0.021932, 0.0219951, 0.0221281", \
            "0.0212899, 0.0216171, 0.0217269, 0.0218187, 0.0219014, 0.0219618, 0.0221049", \
            "0.0212845, 0.0216087, 0.0217451, 0.0218353, 0.0219199, 0.0219797, 0.022129", \
            "0.0213324, 0.0216536, 0.0218317, 0.0219205, 0.0220041, 0.0220705, 0.0222003", \
            "0.0214579, 0.0218279, 0.0220344, 0.0221201, 0.0222085, 0.0222741, 0.0224236", \
            "0.02176, 0.0223438, 0.0225358, 0.0226164, 0.0227087, 0.0227677, 0.0229164", \
            "0.0223025, 0.0236167, 0.0237826, 0.0238581, 0.0239562, 0.0240272, 0.0241786" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0203408, 0.0205146, 0.0206314, 0.0207107, 0.020761, 0.0208006, 0.020834", \
            "0.0202886, 0.0204602, 0.0205985, 0.0206762, 0.0207246, 0.0207658, 0.0207996", \
            "0.0202751, 0.0204392, 0.0206179, 0.0206933, 0.0207421, 0.0207836, 0.0208176", \
            "0.0203191, 0.020471, 0.0207205, 0.0207938, 0.0208444, 0.0208855, 0.0209196", \
            "0.0204454, 0.0206651, 0.0209654, 0.021037, 0.0210856, 0.0211273, 0.0211615", \
            "0.0207058, 0.0212688, 0.0215421, 0.0216099, 0.0216586, 0.0217004, 0.0217353", \
            "0.0209385, 0.0226304, 0.0228687, 0.0229347, 0.0229835, 0.0230246, 0.0230598" \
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
            "0.313308, 0.455853, 0.52904, 0.642616, 0.822778, 1.11996, 1.61495", \
            "0.324292, 0.46681, 0.539972, 0.653578, 0.833735, 1.13092, 1.62589", \
            "0.341105, 0.483713, 0.556897, 0.670432, 0.850598, 1.14778, 1.64285", \
            "0.361605, 0.50431, 0.577482, 0.69091, 0.871025, 1.16827, 1.66324", \
            "0.388291, 0.531235, 0.604418, 0.717636, 0.897713, 1.19499, 1.69009", \
            "0.429039, 0.572205, 0.645405, 0.758425, 0.938412, 1.23574, 1.73079", \
            "0.489838, 0.633139, 0.706347, 0.819164, 0.999083, 1.29648, 1.79165" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.068674, 0.191017, 0.276112, 0.4165, 0.657929, 1.06964, 1.76701", \
            "0.0686396, 0.191089, 0.276141, 0.416626, 0.658017, 1.06956, 1.76669", \
            "0.0687589, 0.191008, 0.27611, 0.416296, 0.65803, 1.06964, 1.76647", \
            "0.0688113, 0.191091, 0.276032, 0.416201, 0.657787, 1.06898, 1.76691", \
            "0.0691222, 0.19128, 0.275887, 0.416056, 0.657608, 1.06874, 1.76701", \
            "0.0693823, 0.191432, 0.27574, 0.415771, 0.657203, 1.06917, 1.76681", \
            "0.0695757, 0.191793, 0.275661, 0.415478, 0.656871, 1.0691, 1.76619" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.668018, 0.863789, 0.944024, 1.05578, 1.22126, 1.47899, 1.89738", \
            "0.678842, 0.874657, 0.954873, 1.06658, 1.23212, 1.48981, 1.90827", \
            "0.695535, 0.891414, 0.971677, 1.08343, 1.24894, 1.50666, 1.92507", \
            "0.71594, 0.911914, 0.992233, 1.10407, 1.26959, 1.52731, 1.94573", \
            "0.742867, 0.939066, 1.01948, 1.13132, 1.29691, 1.55462, 1.97304", \
            "0.784268, 0.98073, 1.06115, 1.17313, 1.33876, 1.59654, 2.01498", \
            "0.845963, 1.0426, 1.12322, 1.23523, 1.4009, 1.65869, 2.07698" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.116732, 0.231423, 0.295652, 0.401093, 0.580914, 0.893293, 1.42956", \
            "0.116729, 0.231426, 0.295727, 0.400958, 0.581116, 0.893329, 1.43", \
            "0.116636, 0.231442, 0.295805, 0.401138, 0.581317, 0.89328, 1.43055", \
            "0.116417, 0.231807, 0.296046, 0.401219, 0.581212, 0.892617, 1.42959", \
            "0.11618, 0.232151, 0.296319, 0.401265, 0.581501, 0.892875, 1.43056", \
            "0.115764, 0.232731, 0.296552, 0.401519, 0.581493, 0.892908, 1.42975", \
            "0.115404, 0.233123, 0.297074, 0.401787, 0.581767, 0.89316, 1.43048" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0213365, 0.0216629, 0.0217618, 0.0218513, 0.021932, 0.0219951, 0.0221281", \
            "0.0212899, 0.0216171, 0.0217269, 0.0218187, 0.0219014, 0.0219618, 0.0221049", \
            "0.0212845, 0.0216087, 0.0217451, 0.0218353, 0.0219199, 0.0219797, 0.022129", \
            "0.0213324, 0.0216536, 0.0218317, 0.0219205, 0.0220041, 0.0220705, 0.0222003", \
            "0.0214579, 0.0218279, 0.0220344, 0.0221201, 0.0222085, 0.0222741, 0.0224236", \
            "0.02176, 0.0223438, 0.0225358, 0.0226164, 0.0227087, 0.0227677, 0.0229164", \
            "0.0223025, 0.0236167, 0.0237826, 0.0238581, 0.0239562, 0.0240272, 0.0241786" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0203408, 0.0205146, 0.0206314, 0.0207107, 0.020761, 0.0208006, 0.020834", \
            "0.0202886, 0.0204602, 0.0205985, 0.0206762, 0.0207246, 0.0207658, 0.0207996", \
            "0.0202751, 0.0204392, 0.0206179, 0.0206933, 0.0207421, 0.0207836, 0.0208176", \
            "0.0203191, 0.020471, 0.0207205, 0.0207938, 0.0208444, 0.0208855, 0.0209196", \
            "0.0204454, 0.0206651, 0.0209654, 0.021037, 0.0210856, 0.0211273, 0.0211615", \
            "0.0207058, 0.0212688, 0.0215421, 0.0216099, 0.0216586, 0.0217004, 0.0217353", \
            "0.0209385, 0.0226304, 0.0228687, 0.0229347, 0.0229835, 0.0230246, 0.0230598" \
          );
        }
      }
    }
  }
  cell (spire_plf1_1) {
    area : 70.1568;
    cell_leakage_power : 0.0152317;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 0.0152325;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 0.0159068;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 0.0152421;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 0.015897;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 0.0145566;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 0.015231;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 0.0145663;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 0.0152212;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00669647;
      rise_capacitance : 0.00669367;
      fall_capacitance : 0.00669926;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.214574, 0.345215, 0.609375" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.291279, 0.294238, 0.425651" \
          );
        }
      }
      internal_power () {
        rise_power (clock_energy_7) {
          values ( \
            "0.00940327, 0.00927799, 0.00923951, 0.00938159, 0.00976941, 0.0105509, 0.0117736" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.0122576, 0.0121943, 0.0121256, 0.0120669, 0.0120096, 0.011953, 0.0119105" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00389425;
      rise_capacitance : 0.00389421;
      fall_capacitance : 0.00389429;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.04375, -0.01875, -0.1375", \
            "0.1625, 0.1, -0.01875", \
            "0.44375, 0.375, 0.24375" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.1, 0.0375, -0.08125", \
            "0.20625, 0.15, 0.03125", \
            "0.41875, 0.3625, 0.25" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.157031, 0.228125, 0.370312", \
            "0.192578, 0.248437, 0.339844", \
            "0.416016, 0.451562, 0.507422" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.177344, 0.238281, 0.375391", \
            "0.26875, 0.324609, 0.436328", \
            "0.563281, 0.598828, 0.690234" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00499793, 0.00449071, 0.00434607" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00959898, 0.00916742, 0.00903515" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00399762, 0.00351857, 0.00338405" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00889879, 0.00844853, 0.00832563" \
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
            "0.221653, 0.368668, 0.482444, 0.62053, 0.795818, 1.08862, 1.58112", \
            "0.231458, 0.377843, 0.490867, 0.628664, 0.803987, 1.09684, 1.58928", \
            "0.247592, 0.391303, 0.501058, 0.637607, 0.813141, 1.10615, 1.59906", \
            "0.268844, 0.40813, 0.512177, 0.646563, 0.822709, 1.11613, 1.60919", \
            "0.298204, 0.43216, 0.52897, 0.660213, 0.837035, 1.13096, 1.62438", \
            "0.34375, 0.472304, 0.560695, 0.687959, 0.865611, 1.16028, 1.6539", \
            "0.411243, 0.536143, 0.617308, 0.740549, 0.919107, 1.21439, 1.70855" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0511101, 0.26792, 0.366265, 0.489902, 0.691311, 1.07436, 1.76876", \
            "0.0511009, 0.266137, 0.3646, 0.488716, 0.690884, 1.0742, 1.76833", \
            "0.051067, 0.258866, 0.357786, 0.483621, 0.688625, 1.07425, 1.76808", \
            "0.0510674, 0.246522, 0.34568, 0.474622, 0.685652, 1.0741, 1.76859", \
            "0.0511644, 0.230991, 0.330313, 0.463179, 0.681298, 1.0732, 1.76848", \
            "0.0513289, 0.213544, 0.312096, 0.449302, 0.67564, 1.07362, 1.76872", \
            "0.0516541, 0.199109, 0.29619, 0.436681, 0.671001, 1.07332, 1.76914" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.589629, 0.778668, 0.85744, 0.968126, 1.1329, 1.39012, 1.80815", \
            "0.598453, 0.78723, 0.866031, 0.976739, 1.14148, 1.3987, 1.81692", \
            "0.610991, 0.799276, 0.87807, 0.988654, 1.1534, 1.41069, 1.82904", \
            "0.62613, 0.813428, 0.892221, 1.00283, 1.16755, 1.42476, 1.84315", \
            "0.647475, 0.833661, 0.912334, 1.02285, 1.18759, 1.44477, 1.86319", \
            "0.684133, 0.869081, 0.94761, 1.05809, 1.22274, 1.47997, 1.89786", \
            "0.744693, 0.928605, 1.00699, 1.11738, 1.28203, 1.53922, 1.95746" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.124444, 0.229852, 0.294117, 0.400166, 0.580939, 0.893658, 1.43138", \
            "0.12407, 0.229799, 0.294066, 0.400124, 0.580979, 0.89353, 1.43085", \
            "0.123045, 0.229422, 0.293981, 0.399967, 0.580507, 0.893634, 1.43035", \
            "0.121052, 0.228772, 0.293699, 0.399948, 0.580693, 0.893579, 1.4307", \
            "0.118478, 0.228094, 0.293275, 0.399825, 0.58023, 0.893008, 1.43043", \
            "0.115693, 0.227375, 0.292746, 0.399562, 0.580534, 0.893526, 1.4317", \
            "0.113352, 0.226585, 0.292422, 0.399088, 0.580241, 0.892831, 1.43173" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.019499, 0.0198843, 0.0199697, 0.0200635, 0.0201571, 0.0202558, 0.0204211", \
            "0.0194269, 0.0198175, 0.0199064, 0.0199993, 0.0200918, 0.0201945, 0.0203557", \
            "0.0194037, 0.0198013, 0.0198822, 0.0199858, 0.0200826, 0.0201811, 0.0203205", \
            "0.0194804, 0.0198738, 0.0199611, 0.0200633, 0.0201525, 0.0202585, 0.0204086", \
            "0.019687, 0.0200655, 0.0201582, 0.0202538, 0.0203519, 0.0204495, 0.0206057", \
            "0.020125, 0.020472, 0.0205618, 0.0206599, 0.0207608, 0.0208718, 0.0210496", \
            "0.0208304, 0.0211615, 0.0212475, 0.0213466, 0.0214431, 0.0215567, 0.0217496" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0189824, 0.0191104, 0.0191528, 0.0191867, 0.0192095, 0.0192232, 0.0192413", \
            "0.0189115, 0.0190389, 0.0190849, 0.0191163, 0.0191399, 0.019161, 0.0191791", \
            "0.0188863, 0.0190136, 0.0190645, 0.0190979, 0.0191221, 0.019144, 0.0191586", \
            "0.018963, 0.0190796, 0.0191481, 0.019178, 0.0192015, 0.0192225, 0.0192422", \
            "0.0191576, 0.0192841, 0.0193618, 0.0193904, 0.0194134, 0.0194358, 0.0194565", \
            "0.0195428, 0.0197298, 0.0197963, 0.0198253, 0.0198467, 0.0198693, 0.0198916", \
            "0.0200774, 0.0204652, 0.0205207, 0.0205448, 0.0205673, 0.02059, 0.0206142" \
          );
        }
      }
    }
  }
  cell (spire_plf2_1) {
    area : 113.7024;
    cell_leakage_power : 0.0297899;
    leakage_power () {
      when : "!CLK&!D0&!Q0&!D1&!Q1";
      value : 0.0293198;
    }
    leakage_power () {
      when : "!CLK&!D0&Q0&!D1&Q1";
      value : 0.0306686;
    }
    leakage_power () {
      when : "!CLK&D0&!Q0&D1&!Q1";
      value : 0.0293393;
    }
    leakage_power () {
      when : "!CLK&D0&Q0&D1&Q1";
      value : 0.0306491;
    }
    leakage_power () {
      when : "CLK&!D0&!Q0&!D1&!Q1";
      value : 0.0289112;
    }
    leakage_power () {
      when : "CLK&!D0&Q0&!D1&Q1";
      value : 0.0302599;
    }
    leakage_power () {
      when : "CLK&D0&!Q0&D1&!Q1";
      value : 0.0289307;
    }
    leakage_power () {
      when : "CLK&D0&Q0&D1&Q1";
      value : 0.0302404;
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
      capacitance : 0.0108946;
      rise_capacitance : 0.0108912;
      fall_capacitance : 0.010898;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.202674, 0.332031, 0.609375" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.268832, 0.286328, 0.451823" \
          );
        }
      }
      internal_power () {
        rise_power (clock_energy_7) {
          values ( \
            "0.0108716, 0.0107754, 0.0107659, 0.0109043, 0.0112623, 0.0119946, 0.0131596" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.0172854, 0.0172364, 0.0171779, 0.0171189, 0.0170557, 0.0169833, 0.0169372" \
          );
        }
      }
    }
    pin (D0) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00389454;
      rise_capacitance : 0.00389449;
      fall_capacitance : 0.00389458;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.05, -0.0125, -0.13125", \
            "0.16875, 0.10625, -0.0125", \
            "0.4625, 0.38125, 0.25625" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.10625, 0.05625, -0.05625", \
            "0.21875, 0.16875, 0.05", \
            "0.44375, 0.375, 0.26875" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.141797, 0.207813, 0.35", \
            "0.197656, 0.248437, 0.339844", \
            "0.441406, 0.466797, 0.517578" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.172266, 0.233203, 0.365234", \
            "0.283984, 0.334766, 0.446484", \
            "0.624219, 0.644531, 0.715625" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00500862, 0.00450883, 0.00436606" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0095816, 0.00915788, 0.00902552" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00398353, 0.00351156, 0.00337856" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00888351, 0.00843858, 0.0083163" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00385684;
      rise_capacitance : 0.00385678;
      fall_capacitance : 0.00385689;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.05625, -0.00625, -0.125", \
            "0.16875, 0.1125, -0.00625", \
            "0.46875, 0.3875, 0.2625" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.10625, 0.05, -0.0625", \
            "0.2125, 0.1625, 0.05", \
            "0.4375, 0.375, 0.2625" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.141797, 0.207813, 0.35", \
            "0.197656, 0.248437, 0.339844", \
            "0.43125, 0.461719, 0.5125" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.172266, 0.233203, 0.360156", \
            "0.278906, 0.329687, 0.441406", \
            "0.619141, 0.639453, 0.710547" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00500862, 0.00450883, 0.00436606" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0095816, 0.00915788, 0.00902552" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00398353, 0.00351156, 0.00337856" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00888351, 0.00843858, 0.0083163" \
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
            "0.21923, 0.433761, 0.617317, 0.767043, 0.936566, 1.22532, 1.71555", \
            "0.229319, 0.44041, 0.621099, 0.770432, 0.94023, 1.22937, 1.71946", \
            "0.24566, 0.444939, 0.61531, 0.764385, 0.934863, 1.2245, 1.71493", \
            "0.267056, 0.450042, 0.604761, 0.752208, 0.924189, 1.21473, 1.70613", \
            "0.296611, 0.461625, 0.598119, 0.742736, 0.916306, 1.20792, 1.69986", \
            "0.342488, 0.489516, 0.606313, 0.745809, 0.921116, 1.21394, 1.70648", \
            "0.410323, 0.544397, 0.644598, 0.778111, 0.954906, 1.24884, 1.74201" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0546384, 0.424772, 0.505259, 0.586623, 0.716059, 1.07428, 1.76883", \
            "0.0543262, 0.417696, 0.499445, 0.582802, 0.71586, 1.07396, 1.76874", \
            "0.053335, 0.392732, 0.47882, 0.569156, 0.712782, 1.07468, 1.76875", \
            "0.0520943, 0.357156, 0.448294, 0.548276, 0.708401, 1.07465, 1.76896", \
            "0.0510969, 0.316394, 0.412146, 0.523444, 0.701724, 1.07338, 1.76917", \
            "0.0506931, 0.272419, 0.371794, 0.494676, 0.69296, 1.07404, 1.76847", \
            "0.05101, 0.236465, 0.336961, 0.469201, 0.683939, 1.07406, 1.76872" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.650055, 0.84913, 0.928378, 1.0393, 1.20435, 1.46155, 1.88004", \
            "0.656925, 0.855711, 0.93492, 1.04571, 1.21073, 1.46803, 1.88615", \
            "0.663356, 0.860398, 0.939712, 1.05068, 1.2155, 1.47273, 1.89113", \
            "0.669924, 0.864746, 0.943849, 1.05468, 1.21951, 1.47675, 1.89519", \
            "0.681775, 0.873952, 0.952833, 1.06356, 1.22841, 1.48567, 1.90367", \
            "0.708331, 0.897375, 0.976157, 1.08679, 1.25152, 1.50884, 1.92718", \
            "0.760324, 0.946966, 1.02554, 1.13614, 1.30084, 1.55805, 1.97621" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.145658, 0.235334, 0.297472, 0.401966, 0.581813, 0.893625, 1.43069", \
            "0.144642, 0.234952, 0.297373, 0.401749, 0.582026, 0.893971, 1.43151", \
            "0.141285, 0.234216, 0.296795, 0.401498, 0.581674, 0.893617, 1.43074", \
            "0.13651, 0.232934, 0.296255, 0.401216, 0.581478, 0.893767, 1.43105", \
            "0.131001, 0.231506, 0.29525, 0.400714, 0.581086, 0.893134, 1.43175", \
            "0.124675, 0.229903, 0.294255, 0.400267, 0.580938, 0.893583, 1.43054", \
            "0.119347, 0.228343, 0.293229, 0.399467, 0.580238, 0.893554, 1.43115" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0198181, 0.0200798, 0.0201313, 0.0202119, 0.0202864, 0.0203646, 0.0205066", \
            "0.0197522, 0.0200145, 0.0200709, 0.0201489, 0.020225, 0.0203123, 0.020449", \
            "0.0197133, 0.0199856, 0.0200431, 0.0201257, 0.0202026, 0.0202869, 0.0204215", \
            "0.0197444, 0.0200262, 0.0200811, 0.0201644, 0.0202474, 0.0203351, 0.0204758", \
            "0.0198966, 0.0201825, 0.0202355, 0.020315, 0.0204086, 0.0205032, 0.0206632", \
            "0.0202691, 0.0205433, 0.020601, 0.0206843, 0.0207799, 0.0208853, 0.0210346", \
            "0.0209187, 0.0211973, 0.0212582, 0.0213494, 0.0214448, 0.0215586, 0.0217276" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0189705, 0.0189888, 0.0190335, 0.0190786, 0.0191163, 0.0191484, 0.0191783", \
            "0.0189073, 0.0189227, 0.0189744, 0.0190176, 0.0190562, 0.0190879, 0.0191159", \
            "0.0188833, 0.0188917, 0.0189554, 0.0189998, 0.0190373, 0.0190716, 0.0191006", \
            "0.0189385, 0.0189388, 0.0190212, 0.0190662, 0.0191039, 0.0191389, 0.0191689", \
            "0.0191084, 0.0191231, 0.0192134, 0.0192582, 0.0192985, 0.0193337, 0.0193643", \
            "0.019447, 0.0195363, 0.0196175, 0.0196632, 0.0197047, 0.0197428, 0.019775", \
            "0.0199297, 0.0202484, 0.0203155, 0.0203678, 0.0204103, 0.0204516, 0.0204831" \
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
            "0.219751, 0.433339, 0.609145, 0.751566, 0.92119, 1.21049, 1.70095", \
            "0.229804, 0.440194, 0.613636, 0.75577, 0.925675, 1.21514, 1.70578", \
            "0.245945, 0.445102, 0.609486, 0.75167, 0.922128, 1.21221, 1.70303", \
            "0.266974, 0.450568, 0.600772, 0.741919, 0.913836, 1.20467, 1.69624", \
            "0.295964, 0.462416, 0.59589, 0.734968, 0.908392, 1.20025, 1.69237", \
            "0.341009, 0.490464, 0.605483, 0.74052, 0.915577, 1.20853, 1.70131", \
            "0.407935, 0.545425, 0.644576, 0.774733, 0.951233, 1.24526, 1.73857" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0587026, 0.411165, 0.487757, 0.571684, 0.707678, 1.07359, 1.7684", \
            "0.0583793, 0.405074, 0.482748, 0.568068, 0.707291, 1.07242, 1.76805", \
            "0.0572486, 0.382603, 0.464164, 0.556297, 0.704562, 1.07394, 1.7682", \
            "0.0557969, 0.350011, 0.436224, 0.537475, 0.700932, 1.07387, 1.76865", \
            "0.0546483, 0.312264, 0.402807, 0.51474, 0.695592, 1.07214, 1.76891", \
            "0.0540136, 0.271077, 0.365308, 0.488397, 0.688064, 1.07336, 1.76797", \
            "0.0538117, 0.237105, 0.333188, 0.464609, 0.680338, 1.07319, 1.7683" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.633337, 0.829354, 0.908353, 1.0192, 1.18426, 1.44158, 1.85989", \
            "0.640598, 0.836327, 0.91535, 1.02607, 1.19114, 1.44838, 1.86638", \
            "0.648244, 0.842451, 0.92154, 1.03251, 1.19736, 1.45476, 1.87297", \
            "0.656534, 0.848831, 0.927895, 1.03873, 1.2036, 1.46088, 1.87942", \
            "0.67005, 0.860333, 0.939247, 1.05007, 1.21497, 1.47234, 1.89024", \
            "0.698088, 0.886063, 0.965035, 1.07579, 1.24069, 1.49806, 1.9165", \
            "0.750926, 0.937423, 1.01628, 1.12713, 1.292, 1.54931, 1.96765" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.14255, 0.235903, 0.297895, 0.402125, 0.582099, 0.894128, 1.43148", \
            "0.141619, 0.235659, 0.297758, 0.402107, 0.581955, 0.894192, 1.43201", \
            "0.138984, 0.234783, 0.297254, 0.401729, 0.581857, 0.894198, 1.43145", \
            "0.134997, 0.233826, 0.296809, 0.401615, 0.581742, 0.893674, 1.43087", \
            "0.130113, 0.232524, 0.295898, 0.401087, 0.581334, 0.893754, 1.43197", \
            "0.125401, 0.231149, 0.295049, 0.400494, 0.580903, 0.89397, 1.43059", \
            "0.12198, 0.229838, 0.294223, 0.400218, 0.580836, 0.893654, 1.43128" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0198181, 0.0200798, 0.0201313, 0.0202119, 0.0202864, 0.0203646, 0.0205066", \
            "0.0197522, 0.0200145, 0.0200709, 0.0201489, 0.020225, 0.0203123, 0.020449", \
            "0.0197133, 0.0199856, 0.0200431, 0.0201257, 0.0202026, 0.0202869, 0.0204215", \
            "0.0197444, 0.0200262, 0.0200811, 0.0201644, 0.0202474, 0.0203351, 0.0204758", \
            "0.0198966, 0.0201825, 0.0202355, 0.020315, 0.0204086, 0.0205032, 0.0206632", \
            "0.0202691, 0.0205433, 0.020601, 0.0206843, 0.0207799, 0.0208853, 0.0210346", \
            "0.0209187, 0.0211973, 0.0212582, 0.0213494, 0.0214448, 0.0215586, 0.0217276" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0189705, 0.0189888, 0.0190335, 0.0190786, 0.0191163, 0.0191484, 0.0191783", \
            "0.0189073, 0.0189227, 0.0189744, 0.0190176, 0.0190562, 0.0190879, 0.0191159", \
            "0.0188833, 0.0188917, 0.0189554, 0.0189998, 0.0190373, 0.0190716, 0.0191006", \
            "0.0189385, 0.0189388, 0.0190212, 0.0190662, 0.0191039, 0.0191389, 0.0191689", \
            "0.0191084, 0.0191231, 0.0192134, 0.0192582, 0.0192985, 0.0193337, 0.0193643", \
            "0.019447, 0.0195363, 0.0196175, 0.0196632, 0.0197047, 0.0197428, 0.019775", \
            "0.0199297, 0.0202484, 0.0203155, 0.0203678, 0.0204103, 0.0204516, 0.0204831" \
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
