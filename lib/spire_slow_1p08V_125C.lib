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
    area : 130.6368;
    cell_leakage_power : 1.53319;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 1.46534;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 1.35899;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 1.70207;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 1.12228;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 1.70644;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 1.60197;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 1.94505;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 1.36338;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00644409;
      rise_capacitance : 0.00643402;
      fall_capacitance : 0.00645416;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.301844, 0.393555, 0.578125" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.321209, 0.333789, 0.434375" \
          );
        }
      }
      internal_power () {
        rise_power (clock_energy_7) {
          values ( \
            "0.0120346, 0.0119507, 0.0118427, 0.0117013, 0.0115069, 0.0111301, 0.0101714" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.00667825, 0.00662903, 0.00657167, 0.00651968, 0.00647065, 0.00643163, 0.00645973" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00388168;
      rise_capacitance : 0.00388161;
      fall_capacitance : 0.00388176;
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
            "0.0625, 0.01875, -0.06875", \
            "0.15625, 0.1125, 0.0375", \
            "0.29375, 0.25625, 0.19375" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.410937, 0.466797, 0.563281", \
            "0.324609, 0.380469, 0.471875", \
            "0.304297, 0.344922, 0.416016" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.405859, 0.456641, 0.548047", \
            "0.365234, 0.416016, 0.507422", \
            "0.476953, 0.517578, 0.598828" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.0047725, 0.00439365, 0.0049754" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0095693, 0.00925017, 0.00978416" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00443223, 0.00410207, 0.00471291" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00931921, 0.00901331, 0.00960341" \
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
            "0.28537, 0.435915, 0.512545, 0.629317, 0.817817, 1.12973, 1.64713", \
            "0.292456, 0.443147, 0.51978, 0.636572, 0.824988, 1.13688, 1.65429", \
            "0.303764, 0.454559, 0.531226, 0.648043, 0.836392, 1.14826, 1.66568", \
            "0.318331, 0.469233, 0.545934, 0.662737, 0.851033, 1.16284, 1.6803", \
            "0.338372, 0.489375, 0.566073, 0.682852, 0.871108, 1.18297, 1.70029", \
            "0.370122, 0.521035, 0.597709, 0.714513, 0.902742, 1.21459, 1.73194", \
            "0.41881, 0.569205, 0.64581, 0.762618, 0.950865, 1.26278, 1.78024" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0749791, 0.203628, 0.291257, 0.440092, 0.698494, 1.13825, 1.87974", \
            "0.0750451, 0.203776, 0.291179, 0.440135, 0.698492, 1.13742, 1.88005", \
            "0.0751366, 0.203755, 0.2913, 0.440095, 0.698419, 1.13733, 1.88008", \
            "0.0751701, 0.203894, 0.291291, 0.440011, 0.698083, 1.13782, 1.87918", \
            "0.0751747, 0.20405, 0.291452, 0.440012, 0.697995, 1.13746, 1.87969", \
            "0.0750831, 0.204175, 0.291633, 0.44001, 0.697958, 1.13748, 1.87959", \
            "0.07492, 0.204241, 0.291675, 0.440019, 0.698048, 1.13708, 1.87952" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.67108, 0.911074, 1.00904, 1.14138, 1.3303, 1.61409, 2.06337", \
            "0.677986, 0.918036, 1.01606, 1.14843, 1.33738, 1.62114, 2.07063", \
            "0.689121, 0.929218, 1.02729, 1.15975, 1.34876, 1.6326, 2.08207", \
            "0.703511, 0.943725, 1.04195, 1.17443, 1.36347, 1.6473, 2.09681", \
            "0.723549, 0.963765, 1.06217, 1.19474, 1.38383, 1.66773, 2.11722", \
            "0.755344, 0.995638, 1.09415, 1.22677, 1.41594, 1.69987, 2.14937", \
            "0.80352, 1.04381, 1.14233, 1.27497, 1.4641, 1.74803, 2.19739" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.158432, 0.300171, 0.369784, 0.481456, 0.670065, 0.99686, 1.56322", \
            "0.158259, 0.300313, 0.369927, 0.481529, 0.6699, 0.995497, 1.56393", \
            "0.157944, 0.3006, 0.370261, 0.481807, 0.670133, 0.99588, 1.56406", \
            "0.157444, 0.300819, 0.37058, 0.482104, 0.670768, 0.99653, 1.56301", \
            "0.157084, 0.301197, 0.37103, 0.482368, 0.670872, 0.996632, 1.56385", \
            "0.156651, 0.301467, 0.371736, 0.482557, 0.670798, 0.997646, 1.56386", \
            "0.156697, 0.301391, 0.371338, 0.482561, 0.671124, 0.996051, 1.56298" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0215243, 0.021764, 0.0220224, 0.0221525, 0.0222458, 0.022291, 0.022391", \
            "0.0214526, 0.0216946, 0.0219845, 0.0221188, 0.0222109, 0.0222524, 0.0223616", \
            "0.0214202, 0.021663, 0.022023, 0.0221474, 0.0222387, 0.0222755, 0.0223884", \
            "0.0214583, 0.0217016, 0.0221575, 0.0222828, 0.0223713, 0.0224147, 0.0225203", \
            "0.021575, 0.0219296, 0.022447, 0.0225648, 0.0226543, 0.0227031, 0.0228117", \
            "0.0218283, 0.0226411, 0.0231034, 0.0232162, 0.0233124, 0.0233567, 0.0234785", \
            "0.0222086, 0.0242531, 0.0246384, 0.0247372, 0.0248376, 0.0248959, 0.0250176" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0211001, 0.0205516, 0.020838, 0.0210608, 0.0210724, 0.021067, 0.0210676", \
            "0.0209903, 0.020432, 0.0207988, 0.0210148, 0.0210253, 0.0210218, 0.0210215", \
            "0.0208917, 0.0203103, 0.0208298, 0.0210326, 0.0210418, 0.0210389, 0.0210396", \
            "0.0208316, 0.0202209, 0.0209772, 0.0211645, 0.0211728, 0.0211688, 0.0211713", \
            "0.0207939, 0.0203958, 0.0212955, 0.0214655, 0.0214715, 0.0214694, 0.0214718", \
            "0.0207181, 0.0212254, 0.0220192, 0.0221672, 0.0221716, 0.0221694, 0.0221708", \
            "0.0202705, 0.022977, 0.023632, 0.0237503, 0.0237535, 0.02375, 0.0237516" \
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
  cell (spire_tap) {
    area : 4.8384;
    dont_touch : true;
    dont_use : true;
  }
}
