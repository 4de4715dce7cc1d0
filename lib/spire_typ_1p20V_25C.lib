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
    area : 130.6368;
    cell_leakage_power : 0.345526;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 0.308517;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 0.301885;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 0.34292;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 0.267483;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 0.388891;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 0.382807;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 0.423845;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 0.347857;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00656438;
      rise_capacitance : 0.00656257;
      fall_capacitance : 0.00656619;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.18284, 0.274902, 0.432292" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.20149, 0.223047, 0.31224" \
          );
        }
      }
      internal_power () {
        rise_power (clock_energy_7) {
          values ( \
            "0.0152196, 0.0151246, 0.0150344, 0.0149696, 0.0149491, 0.014965, 0.0150297" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.00830778, 0.00821858, 0.00812479, 0.00804035, 0.00796979, 0.0079336, 0.00795935" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00399995;
      rise_capacitance : 0.00399985;
      fall_capacitance : 0.00400006;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.0375, 0, -0.05", \
            "0.13125, 0.09375, 0.0375", \
            "0.39375, 0.30625, 0.23125" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.04375, 0, -0.06875", \
            "0.11875, 0.0875, 0.025", \
            "0.21875, 0.1875, 0.1375" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.248437, 0.299219, 0.380469", \
            "0.1875, 0.233203, 0.309375", \
            "0.217969, 0.248437, 0.304297" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.243359, 0.294141, 0.370312", \
            "0.228125, 0.273828, 0.355078", \
            "0.35, 0.385547, 0.461719" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00568739, 0.00554978, 0.00740141" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0117677, 0.0117397, 0.013593" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00468586, 0.00461298, 0.00651001" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0108735, 0.0108963, 0.0128473" \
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
            "0.166861, 0.261229, 0.309647, 0.383511, 0.503508, 0.702642, 1.03292", \
            "0.173719, 0.268165, 0.31659, 0.39047, 0.510421, 0.709542, 1.03976", \
            "0.184826, 0.27935, 0.327769, 0.40168, 0.521593, 0.7207, 1.05094", \
            "0.199699, 0.294198, 0.342615, 0.416539, 0.536437, 0.735552, 1.06582", \
            "0.22073, 0.315025, 0.363429, 0.437353, 0.557254, 0.756397, 1.0867", \
            "0.253913, 0.347753, 0.396074, 0.469928, 0.589916, 0.789116, 1.11941", \
            "0.299334, 0.394769, 0.44296, 0.516701, 0.636858, 0.836098, 1.16648" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0452294, 0.128832, 0.185306, 0.282086, 0.449853, 0.735156, 1.2143", \
            "0.0452817, 0.129116, 0.185351, 0.282087, 0.449933, 0.734889, 1.21481", \
            "0.0452825, 0.128978, 0.185439, 0.282061, 0.449796, 0.734617, 1.21483", \
            "0.0453384, 0.129227, 0.185475, 0.282077, 0.449708, 0.734862, 1.21467", \
            "0.0451693, 0.129253, 0.18559, 0.282092, 0.449902, 0.734715, 1.21463", \
            "0.0454594, 0.12912, 0.185527, 0.28206, 0.449814, 0.734821, 1.21481", \
            "0.0495582, 0.130191, 0.185838, 0.282334, 0.450203, 0.735505, 1.21453" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.402248, 0.550734, 0.611625, 0.693278, 0.809028, 0.981269, 1.25169", \
            "0.408977, 0.557527, 0.618491, 0.700169, 0.815954, 0.988196, 1.25859", \
            "0.419921, 0.568571, 0.629576, 0.711369, 0.827192, 0.999455, 1.26987", \
            "0.434693, 0.583401, 0.644467, 0.726337, 0.842185, 1.01447, 1.28487", \
            "0.455478, 0.604204, 0.665282, 0.747197, 0.86304, 1.03534, 1.30574", \
            "0.487582, 0.636226, 0.697297, 0.779068, 0.894882, 1.06715, 1.33756", \
            "0.533661, 0.682053, 0.742823, 0.824402, 0.940045, 1.11221, 1.38263" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0970218, 0.186736, 0.229386, 0.297271, 0.411417, 0.606703, 0.946836", \
            "0.0968691, 0.18688, 0.229531, 0.297406, 0.41127, 0.606814, 0.94815", \
            "0.096544, 0.187089, 0.229912, 0.297613, 0.411559, 0.607096, 0.948158", \
            "0.0963195, 0.187274, 0.230129, 0.297662, 0.411677, 0.606879, 0.948256", \
            "0.0962534, 0.187352, 0.230273, 0.297743, 0.411741, 0.607094, 0.948277", \
            "0.0965319, 0.187097, 0.229869, 0.297654, 0.411566, 0.606875, 0.948188", \
            "0.0974279, 0.186328, 0.228904, 0.296858, 0.4109, 0.607077, 0.946342" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0269572, 0.0272285, 0.0273856, 0.0274695, 0.0275873, 0.0276635, 0.0277791", \
            "0.0269393, 0.0272176, 0.0273771, 0.0274613, 0.0275741, 0.0276502, 0.0277554", \
            "0.0270622, 0.0273402, 0.0274997, 0.0275832, 0.0277003, 0.0277685, 0.0278777", \
            "0.0273574, 0.0276253, 0.0277803, 0.0278635, 0.0279822, 0.0280626, 0.0281645", \
            "0.0278928, 0.0281284, 0.0282806, 0.02836, 0.028482, 0.028565, 0.0286829", \
            "0.0288592, 0.029028, 0.029164, 0.0292372, 0.0293709, 0.0294672, 0.0295939", \
            "0.0303276, 0.0304097, 0.0305093, 0.0305746, 0.0307096, 0.0308261, 0.0309729" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0270489, 0.0261831, 0.0261227, 0.0260783, 0.0260417, 0.026014, 0.0260012", \
            "0.0270225, 0.026159, 0.0261016, 0.0260558, 0.0260199, 0.0259937, 0.0259807", \
            "0.0271335, 0.0262693, 0.0262168, 0.0261695, 0.0261329, 0.0261087, 0.0260962", \
            "0.0274304, 0.0265658, 0.0265199, 0.0264744, 0.0264365, 0.0264135, 0.0264021", \
            "0.0279613, 0.0271058, 0.0270658, 0.0270199, 0.0269823, 0.0269575, 0.0269479", \
            "0.0288471, 0.0280269, 0.0279862, 0.0279424, 0.0279052, 0.0278777, 0.0278665", \
            "0.0301367, 0.0294371, 0.0293919, 0.0293506, 0.0293121, 0.0292816, 0.029267" \
          );
        }
      }
    }
  }
  cell (spire_plf1_1) {
    area : 67.7376;
    cell_leakage_power : 0.337631;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 0.319517;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 0.313438;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 0.354472;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 0.278483;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 0.361824;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 0.355744;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 0.396778;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 0.32079;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00661477;
      rise_capacitance : 0.00661108;
      fall_capacitance : 0.00661847;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.127305, 0.235352, 0.473958" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.156596, 0.183496, 0.277344" \
          );
        }
      }
      internal_power () {
        rise_power (clock_energy_7) {
          values ( \
            "0.00581013, 0.0056986, 0.00559086, 0.00553772, 0.00553202, 0.00559386, 0.0057237" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.0132354, 0.0131409, 0.0130502, 0.01299, 0.0129871, 0.0130442, 0.0131616" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00399992;
      rise_capacitance : 0.00399991;
      fall_capacitance : 0.00399994;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.03125, -0.00625, 0.03125", \
            "0.125, 0.0875, 0.125", \
            "0.4125, 0.30625, 0.4125" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.0625, 0.025, 0.01875", \
            "0.1375, 0.10625, 0.1", \
            "0.28125, 0.21875, 0.20625" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.101172, 0.151953, 0.233203", \
            "0.131641, 0.162109, 0.228125", \
            "0.26875, 0.278906, 0.309375" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.111328, 0.162109, 0.319531", \
            "0.1875, 0.228125, 0.410937", \
            "0.410937, 0.43125, 0.771484" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00611536, 0.00599518, 0.00787463" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0118809, 0.0118769, 0.0137444" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.0046642, 0.00459301, 0.00649103" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.010852, 0.0108763, 0.0128288" \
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
            "0.130644, 0.221277, 0.280494, 0.36609, 0.487148, 0.684765, 1.01413", \
            "0.138563, 0.228672, 0.28713, 0.372138, 0.493185, 0.690836, 1.02025", \
            "0.1518, 0.241039, 0.298343, 0.382521, 0.503518, 0.701303, 1.03077", \
            "0.169545, 0.258407, 0.315425, 0.399435, 0.520493, 0.718242, 1.04781", \
            "0.194083, 0.28441, 0.343968, 0.430038, 0.551176, 0.748846, 1.07824", \
            "0.229982, 0.330469, 0.402887, 0.499651, 0.621388, 0.818276, 1.14714", \
            "0.274831, 0.425686, 0.552231, 0.679328, 0.801025, 0.994687, 1.32159" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0371429, 0.14504, 0.213298, 0.308727, 0.465473, 0.737848, 1.2138", \
            "0.0371152, 0.143493, 0.211438, 0.307374, 0.464719, 0.737832, 1.21435", \
            "0.0371152, 0.141171, 0.208535, 0.304878, 0.463489, 0.737739, 1.2145", \
            "0.0370945, 0.140626, 0.207914, 0.304366, 0.463126, 0.738049, 1.21449", \
            "0.0369992, 0.145841, 0.214363, 0.309862, 0.465822, 0.73811, 1.21495", \
            "0.0393075, 0.173167, 0.247577, 0.336853, 0.479219, 0.739751, 1.21476", \
            "0.0456823, 0.295558, 0.377482, 0.435892, 0.521646, 0.744663, 1.21494" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.365484, 0.506881, 0.565982, 0.646391, 0.761285, 0.932991, 1.20313", \
            "0.371829, 0.513008, 0.572102, 0.65253, 0.76741, 0.939112, 1.20922", \
            "0.382177, 0.52313, 0.582234, 0.66258, 0.777422, 0.949152, 1.2192", \
            "0.398156, 0.538988, 0.59815, 0.678443, 0.793314, 0.964938, 1.23506", \
            "0.425801, 0.566989, 0.62621, 0.706525, 0.821339, 0.993043, 1.26321", \
            "0.483976, 0.627121, 0.686449, 0.76698, 0.881879, 1.05361, 1.32376", \
            "0.596542, 0.746219, 0.805904, 0.88668, 1.00189, 1.1737, 1.44395" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0957416, 0.179937, 0.223723, 0.293079, 0.408315, 0.605447, 0.945793", \
            "0.095442, 0.179891, 0.223609, 0.293013, 0.408586, 0.605425, 0.946303", \
            "0.0947863, 0.179614, 0.223394, 0.293018, 0.408369, 0.60539, 0.946351", \
            "0.0944624, 0.179518, 0.223296, 0.292947, 0.408429, 0.605105, 0.946348", \
            "0.0952716, 0.179801, 0.223409, 0.293085, 0.408269, 0.60587, 0.94716", \
            "0.100962, 0.181677, 0.224762, 0.293934, 0.408815, 0.605429, 0.947013", \
            "0.120314, 0.18928, 0.22962, 0.296973, 0.410434, 0.606724, 0.945897" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0254094, 0.0257684, 0.0259011, 0.0260094, 0.0261225, 0.0262058, 0.0263059", \
            "0.0254328, 0.0257913, 0.0259262, 0.0260381, 0.026161, 0.0262374, 0.0263293", \
            "0.0256367, 0.0259818, 0.026119, 0.026234, 0.0263566, 0.0264394, 0.0265208", \
            "0.0260574, 0.0263599, 0.0264973, 0.0266173, 0.0267525, 0.0268421, 0.026932", \
            "0.026794, 0.0270228, 0.0271491, 0.0272744, 0.0274182, 0.0275211, 0.0276411", \
            "0.0281505, 0.0282392, 0.0283341, 0.0284472, 0.0285958, 0.0287184, 0.0288476", \
            "0.0320084, 0.0306134, 0.030531, 0.030543, 0.0306662, 0.0307876, 0.0309252" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0259545, 0.0250211, 0.0249292, 0.0248685, 0.0248249, 0.0247966, 0.0247855", \
            "0.0259721, 0.0250414, 0.0249509, 0.02489, 0.024846, 0.0248199, 0.0248084", \
            "0.0261521, 0.0252252, 0.025138, 0.0250767, 0.0250331, 0.0250079, 0.0249973", \
            "0.0265443, 0.0256173, 0.025538, 0.0254762, 0.0254326, 0.0254062, 0.0253955", \
            "0.0272007, 0.0262759, 0.0262032, 0.0261414, 0.0260948, 0.0260666, 0.0260543", \
            "0.0284207, 0.0274656, 0.0273895, 0.0273254, 0.0272717, 0.027238, 0.0272191", \
            "0.0306354, 0.0295208, 0.0293942, 0.0292892, 0.0292042, 0.0291382, 0.0290967" \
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
