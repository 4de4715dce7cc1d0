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
    area : 130.6368;
    cell_leakage_power : 0.0161187;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 0.0128426;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 0.0135165;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 0.0128517;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 0.0135072;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 0.0187207;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 0.0193951;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 0.0187304;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 0.0193853;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0064632;
      rise_capacitance : 0.00646301;
      fall_capacitance : 0.00646339;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.349445, 0.463867, 0.6875" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.321209, 0.333789, 0.486719" \
          );
        }
      }
      internal_power () {
        rise_power (clock_energy_7) {
          values ( \
            "0.0122244, 0.0121672, 0.012094, 0.0120157, 0.0119136, 0.0117451, 0.0112876" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.00643809, 0.00639794, 0.00634594, 0.00629043, 0.00622736, 0.00614776, 0.00607695" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00389488;
      rise_capacitance : 0.0038948;
      fall_capacitance : 0.00389496;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.0375, -0.01875, -0.125", \
            "0.15625, 0.1, -0.0125", \
            "0.4, 0.35, 0.24375" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.05625, 0, -0.11875", \
            "0.16875, 0.1125, 0", \
            "0.3625, 0.30625, 0.2125" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.344922, 0.405859, 0.527734", \
            "0.263672, 0.324609, 0.436328", \
            "0.380469, 0.421094, 0.5125" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.360156, 0.421094, 0.537891", \
            "0.385547, 0.436328, 0.542969", \
            "0.619141, 0.669922, 0.766406" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00463326, 0.00411424, 0.00396225" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00944118, 0.008996, 0.00885478" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00413989, 0.00366118, 0.00352492" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00904151, 0.00859084, 0.00846518" \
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
            "0.348038, 0.488027, 0.56764, 0.695014, 0.876506, 1.17214, 1.66628", \
            "0.357145, 0.497162, 0.576501, 0.703441, 0.88496, 1.18066, 1.67485", \
            "0.371686, 0.511826, 0.590547, 0.716771, 0.898313, 1.19414, 1.68837", \
            "0.390146, 0.530414, 0.608431, 0.733678, 0.915261, 1.21116, 1.70542", \
            "0.415096, 0.555581, 0.632687, 0.756734, 0.938447, 1.23449, 1.72893", \
            "0.453617, 0.594419, 0.670585, 0.793199, 0.974966, 1.27124, 1.76572", \
            "0.510988, 0.651881, 0.727506, 0.84925, 1.03098, 1.32746, 1.8221" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.068088, 0.203161, 0.301936, 0.441797, 0.676036, 1.07426, 1.76936", \
            "0.0682233, 0.202671, 0.301038, 0.440795, 0.675556, 1.0749, 1.76865", \
            "0.0684438, 0.201679, 0.29937, 0.439396, 0.674553, 1.07522, 1.768", \
            "0.0687163, 0.20043, 0.297172, 0.437598, 0.673238, 1.07483, 1.76944", \
            "0.0691947, 0.198977, 0.294569, 0.435352, 0.672226, 1.07424, 1.76889", \
            "0.0696646, 0.197447, 0.291821, 0.432535, 0.670628, 1.07344, 1.76817", \
            "0.0699012, 0.196677, 0.290179, 0.4312, 0.669517, 1.07335, 1.76885" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.725513, 0.911565, 0.990309, 1.10091, 1.26559, 1.52277, 1.94095", \
            "0.734352, 0.920359, 0.999137, 1.10974, 1.2744, 1.53164, 1.94967", \
            "0.748444, 0.93458, 1.01336, 1.12392, 1.28862, 1.54588, 1.96379", \
            "0.7665, 0.952709, 1.03148, 1.14208, 1.30681, 1.56401, 1.98216", \
            "0.79117, 0.977514, 1.05629, 1.1669, 1.33164, 1.58881, 2.00698", \
            "0.829822, 1.0164, 1.09524, 1.20582, 1.37056, 1.62772, 2.04565", \
            "0.888049, 1.07475, 1.15359, 1.26421, 1.42892, 1.68609, 2.10426" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.117909, 0.227563, 0.293158, 0.39967, 0.580553, 0.893388, 1.43096", \
            "0.117916, 0.227639, 0.293278, 0.399678, 0.580545, 0.893449, 1.43164", \
            "0.118103, 0.227632, 0.293089, 0.399527, 0.580778, 0.893177, 1.4317", \
            "0.118232, 0.227838, 0.292999, 0.399761, 0.580755, 0.893373, 1.43104", \
            "0.118375, 0.227803, 0.29346, 0.399586, 0.580646, 0.893476, 1.43092", \
            "0.118646, 0.227909, 0.2936, 0.399877, 0.580623, 0.89375, 1.43181", \
            "0.118789, 0.227847, 0.293563, 0.399919, 0.580977, 0.893585, 1.4316" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0221221, 0.0223956, 0.0225092, 0.0226661, 0.0227843, 0.0229068, 0.0230982", \
            "0.0220386, 0.0223159, 0.0224401, 0.0225998, 0.0227158, 0.022838, 0.0230276", \
            "0.021985, 0.0222692, 0.0224078, 0.0225671, 0.0226884, 0.0228048, 0.0229928", \
            "0.0219814, 0.0222748, 0.0224383, 0.0225987, 0.0227207, 0.0228377, 0.0230235", \
            "0.0220616, 0.0223993, 0.0225752, 0.0227371, 0.0228512, 0.0229721, 0.0231567", \
            "0.0222905, 0.022789, 0.0229459, 0.0230994, 0.0232185, 0.0233394, 0.0235303", \
            "0.0227482, 0.0237446, 0.0238796, 0.0240284, 0.0241453, 0.0242779, 0.0244763" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0212313, 0.0213962, 0.0214986, 0.021557, 0.0215751, 0.0215815, 0.0215858", \
            "0.0211386, 0.0213004, 0.0214204, 0.0214777, 0.021495, 0.0215019, 0.0215062", \
            "0.0210732, 0.0212238, 0.0213802, 0.0214331, 0.02145, 0.0214573, 0.021463", \
            "0.0210549, 0.0211921, 0.0214097, 0.0214596, 0.0214765, 0.0214832, 0.0214897", \
            "0.0211168, 0.0213075, 0.0215661, 0.0216132, 0.021628, 0.0216357, 0.0216443", \
            "0.0212863, 0.0217664, 0.021996, 0.0220397, 0.0220539, 0.0220611, 0.0220691", \
            "0.021402, 0.0228324, 0.0230263, 0.0230692, 0.0230832, 0.0230886, 0.023097" \
          );
        }
      }
    }
  }
  cell (spire_plf1_1) {
    area : 67.7376;
    cell_leakage_power : 0.0148379;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 0.0143443;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 0.0150185;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 0.0143538;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 0.0150088;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 0.0146572;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 0.0153316;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 0.0146669;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 0.0153218;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00650881;
      rise_capacitance : 0.00650729;
      fall_capacitance : 0.00651033;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.198707, 0.327637, 0.598958" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.26135, 0.270508, 0.425651" \
          );
        }
      }
      internal_power () {
        rise_power (clock_energy_7) {
          values ( \
            "0.00480126, 0.00474031, 0.00466832, 0.00460056, 0.00454252, 0.00449378, 0.0044581" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.010669, 0.0106197, 0.0105571, 0.0104976, 0.010436, 0.0103716, 0.0103282" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00389399;
      rise_capacitance : 0.0038939;
      fall_capacitance : 0.00389407;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.05, -0.0125, -0.11875", \
            "0.16875, 0.10625, 0", \
            "0.45, 0.38125, 0.2625" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.09375, 0.04375, -0.05", \
            "0.20625, 0.15625, 0.0625", \
            "0.425, 0.36875, 0.275" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.151953, 0.217969, 0.334766", \
            "0.197656, 0.248437, 0.344922", \
            "0.426172, 0.461719, 0.527734" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.172266, 0.233203, 0.360156", \
            "0.273828, 0.329687, 0.451562", \
            "0.583594, 0.624219, 0.741016" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00503289, 0.00452492, 0.00437781" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00954332, 0.00911352, 0.00898286" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00399616, 0.00351763, 0.00338367" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00889972, 0.00844937, 0.0083245" \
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
            "0.219997, 0.388282, 0.524962, 0.670015, 0.843337, 1.13478, 1.62647", \
            "0.229854, 0.395972, 0.530291, 0.674764, 0.848277, 1.13977, 1.63146", \
            "0.245992, 0.408035, 0.537835, 0.681047, 0.855111, 1.1469, 1.63863", \
            "0.26707, 0.424249, 0.548829, 0.690763, 0.865112, 1.15726, 1.64935", \
            "0.29605, 0.448522, 0.56788, 0.708351, 0.88321, 1.17562, 1.66811", \
            "0.340805, 0.491981, 0.610338, 0.750643, 0.925678, 1.2182, 1.71074", \
            "0.407129, 0.571229, 0.704778, 0.849986, 1.02384, 1.3154, 1.80738" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0522374, 0.319445, 0.413904, 0.524399, 0.701986, 1.07424, 1.76805", \
            "0.0520816, 0.314053, 0.409035, 0.520849, 0.700959, 1.07445, 1.76869", \
            "0.051812, 0.304162, 0.399965, 0.514209, 0.699399, 1.07308, 1.76876", \
            "0.051568, 0.292316, 0.389264, 0.506677, 0.696926, 1.07461, 1.76819", \
            "0.0513446, 0.280959, 0.378731, 0.498917, 0.694377, 1.07459, 1.7682", \
            "0.0513209, 0.278656, 0.376783, 0.497486, 0.694151, 1.07452, 1.76802", \
            "0.0520733, 0.312537, 0.408397, 0.520445, 0.70114, 1.07373, 1.76915" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.610371, 0.802395, 0.881414, 0.992326, 1.15712, 1.41447, 1.83277", \
            "0.617648, 0.809345, 0.888401, 0.999238, 1.16408, 1.42133, 1.83976", \
            "0.629247, 0.820253, 0.899207, 1.00995, 1.17488, 1.43213, 1.85045", \
            "0.644567, 0.834733, 0.913655, 1.02443, 1.1893, 1.44658, 1.86491", \
            "0.667562, 0.856859, 0.935793, 1.0465, 1.21132, 1.46856, 1.88696", \
            "0.709979, 0.898926, 0.977876, 1.08845, 1.25327, 1.51051, 1.92896", \
            "0.788651, 0.979577, 1.05853, 1.16923, 1.33407, 1.59133, 2.00921" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.131435, 0.231596, 0.295342, 0.40104, 0.581387, 0.893887, 1.43085", \
            "0.130538, 0.231453, 0.295118, 0.400981, 0.581374, 0.893816, 1.43058", \
            "0.129203, 0.230984, 0.295005, 0.400619, 0.581018, 0.893411, 1.43081", \
            "0.127413, 0.230583, 0.294653, 0.400447, 0.580808, 0.893642, 1.4305", \
            "0.125562, 0.230034, 0.294436, 0.400488, 0.580582, 0.893739, 1.43074", \
            "0.124933, 0.229888, 0.294314, 0.400405, 0.580895, 0.893527, 1.43061", \
            "0.129008, 0.230908, 0.29487, 0.400625, 0.581253, 0.893416, 1.43147" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0195992, 0.0199917, 0.0200732, 0.020168, 0.0202669, 0.0203678, 0.0205157", \
            "0.0195249, 0.0199205, 0.0200061, 0.0201058, 0.0202062, 0.0203026, 0.020446", \
            "0.0194998, 0.0199014, 0.019992, 0.0200911, 0.0201886, 0.0202865, 0.0204356", \
            "0.0195613, 0.0199621, 0.020056, 0.0201564, 0.0202559, 0.0203565, 0.0205013", \
            "0.0197514, 0.0201355, 0.020225, 0.0203338, 0.020437, 0.0205493, 0.0207", \
            "0.0201713, 0.0205256, 0.0206122, 0.0207288, 0.0208438, 0.0209629, 0.0211206", \
            "0.0208651, 0.0212453, 0.0213312, 0.0214477, 0.0215754, 0.0217005, 0.0218913" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0190675, 0.0191949, 0.0192395, 0.019274, 0.0192945, 0.0193114, 0.0193284", \
            "0.0189979, 0.0191238, 0.0191727, 0.0192059, 0.0192275, 0.0192455, 0.0192624", \
            "0.0189756, 0.0190977, 0.0191568, 0.0191879, 0.0192086, 0.0192275, 0.0192449", \
            "0.0190429, 0.0191582, 0.0192331, 0.0192618, 0.019283, 0.0193021, 0.0193208", \
            "0.0192334, 0.0193616, 0.0194468, 0.0194747, 0.0194946, 0.0195135, 0.0195326", \
            "0.0196093, 0.0198134, 0.0198936, 0.0199191, 0.0199373, 0.0199542, 0.0199731", \
            "0.0200857, 0.0205858, 0.0206667, 0.0206943, 0.0207095, 0.0207241, 0.0207388" \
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
