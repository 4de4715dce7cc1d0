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
    area : 135.4752;
    cell_leakage_power : 0.392127;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 0.397141;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 0.390509;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 0.431543;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 0.356106;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 0.393468;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 0.387389;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 0.428424;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 0.352434;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00656532;
      rise_capacitance : 0.00655776;
      fall_capacitance : 0.00657287;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.186807, 0.279297, 0.4375" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.268832, 0.278418, 0.364583" \
          );
        }
      }
      internal_power () {
        rise_power (clock_energy_7) {
          values ( \
            "0.0169742, 0.0168769, 0.0167779, 0.0167057, 0.0166778, 0.01668, 0.0167246" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.0168835, 0.0168146, 0.016747, 0.016697, 0.0167067, 0.0170207, 0.0176609" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00399972;
      rise_capacitance : 0.00399961;
      fall_capacitance : 0.00399984;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.03125, 0, -0.05625", \
            "0.125, 0.0875, 0.0375", \
            "0.38125, 0.3, 0.225" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.0375, 0, -0.075", \
            "0.11875, 0.08125, 0.01875", \
            "0.2125, 0.18125, 0.1375" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.278906, 0.329687, 0.405859", \
            "0.207813, 0.253516, 0.329687", \
            "0.217969, 0.253516, 0.309375" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.26875, 0.314453, 0.395703", \
            "0.243359, 0.289062, 0.370312", \
            "0.355078, 0.390625, 0.466797" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00566474, 0.00552329, 0.00737263" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0117411, 0.0117094, 0.0135625" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.0047027, 0.00462939, 0.00652649" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0108899, 0.0109118, 0.0128622" \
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
            "0.171907, 0.267082, 0.315735, 0.389914, 0.50966, 0.708627, 1.03894", \
            "0.178688, 0.273913, 0.322587, 0.396775, 0.516519, 0.715473, 1.04577", \
            "0.189593, 0.284922, 0.333607, 0.407803, 0.527545, 0.726486, 1.05679", \
            "0.204091, 0.299461, 0.348146, 0.422369, 0.542112, 0.741002, 1.07129", \
            "0.224606, 0.319812, 0.368471, 0.442723, 0.562475, 0.761389, 1.09171", \
            "0.257208, 0.351919, 0.400489, 0.474681, 0.594462, 0.793433, 1.12383", \
            "0.302362, 0.398469, 0.446908, 0.520946, 0.640731, 0.839851, 1.17022" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.046148, 0.129923, 0.186183, 0.282283, 0.449889, 0.734455, 1.21449", \
            "0.0461693, 0.129972, 0.186208, 0.282304, 0.449787, 0.734507, 1.21337", \
            "0.0462183, 0.130054, 0.186382, 0.282351, 0.449772, 0.734615, 1.21348", \
            "0.0462302, 0.129921, 0.186439, 0.282384, 0.449766, 0.734674, 1.21437", \
            "0.046123, 0.130012, 0.186516, 0.282433, 0.449812, 0.73445, 1.21362", \
            "0.0462552, 0.130142, 0.186394, 0.282386, 0.449811, 0.734677, 1.21326", \
            "0.0501973, 0.130815, 0.186604, 0.282454, 0.449919, 0.734551, 1.21346" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.408046, 0.556198, 0.617993, 0.70042, 0.816605, 0.989068, 1.25951", \
            "0.414814, 0.562925, 0.624795, 0.707209, 0.823471, 0.995946, 1.26647", \
            "0.42586, 0.573839, 0.635805, 0.718294, 0.834614, 1.00711, 1.27764", \
            "0.440546, 0.588407, 0.650449, 0.733035, 0.849393, 1.02191, 1.29243", \
            "0.460994, 0.608823, 0.670897, 0.753488, 0.869884, 1.04244, 1.31297", \
            "0.492302, 0.640283, 0.702309, 0.784828, 0.901135, 1.07365, 1.34421", \
            "0.536988, 0.685362, 0.747044, 0.829309, 0.945454, 1.11786, 1.38837" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0941113, 0.188229, 0.232155, 0.299535, 0.412754, 0.608298, 0.947256", \
            "0.0939221, 0.188254, 0.2322, 0.299787, 0.412918, 0.607843, 0.947634", \
            "0.0937983, 0.188279, 0.23246, 0.299828, 0.412955, 0.607525, 0.947604", \
            "0.0936162, 0.188268, 0.232626, 0.300244, 0.413158, 0.607736, 0.947353", \
            "0.0934401, 0.188422, 0.232722, 0.300253, 0.413335, 0.608326, 0.948457", \
            "0.0935938, 0.188312, 0.232477, 0.300082, 0.412885, 0.607962, 0.947794", \
            "0.0943538, 0.188147, 0.231846, 0.299264, 0.412613, 0.607614, 0.947589" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0270879, 0.0273157, 0.0274869, 0.0275693, 0.0276872, 0.0277565, 0.0278657", \
            "0.0270656, 0.0272966, 0.0274728, 0.0275555, 0.0276766, 0.0277362, 0.0278423", \
            "0.0271838, 0.0274145, 0.0275901, 0.0276751, 0.0277867, 0.0278562, 0.0279592", \
            "0.0274667, 0.0276872, 0.0278605, 0.0279408, 0.0280589, 0.0281366, 0.0282345", \
            "0.027983, 0.0281744, 0.0283442, 0.0284259, 0.0285467, 0.0286345, 0.0287343", \
            "0.0289332, 0.0290731, 0.0292225, 0.0292964, 0.0294231, 0.0295265, 0.0296348", \
            "0.0303878, 0.0304621, 0.0305828, 0.030642, 0.0307777, 0.0308736, 0.0310091" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0270759, 0.0262341, 0.0261798, 0.0261414, 0.0261094, 0.0260846, 0.026074", \
            "0.0270441, 0.0262036, 0.0261527, 0.0261128, 0.0260805, 0.0260573, 0.0260457", \
            "0.0271508, 0.0263087, 0.0262611, 0.0262213, 0.026188, 0.0261654, 0.0261559", \
            "0.0274376, 0.026593, 0.0265543, 0.0265127, 0.0264796, 0.026459, 0.026449", \
            "0.0279586, 0.0271228, 0.0270919, 0.0270504, 0.0270164, 0.0269948, 0.0269859", \
            "0.0288369, 0.0280454, 0.0280114, 0.0279714, 0.0279375, 0.0279144, 0.0279027", \
            "0.0301113, 0.0294605, 0.0294221, 0.0293861, 0.0293505, 0.029324, 0.029311" \
          );
        }
      }
    }
  }
  cell (spire_pl2_1) {
    area : 222.5664;
    cell_leakage_power : 0.78225;
    leakage_power () {
      when : "!CLK&!D0&!Q0&!D1&!Q1";
      value : 0.808678;
    }
    leakage_power () {
      when : "!CLK&!D0&Q0&!D1&Q1";
      value : 0.795338;
    }
    leakage_power () {
      when : "!CLK&D0&!Q0&D1&!Q1";
      value : 0.877407;
    }
    leakage_power () {
      when : "!CLK&D0&Q0&D1&Q1";
      value : 0.726608;
    }
    leakage_power () {
      when : "CLK&!D0&!Q0&!D1&!Q1";
      value : 0.768571;
    }
    leakage_power () {
      when : "CLK&!D0&Q0&!D1&Q1";
      value : 0.756414;
    }
    leakage_power () {
      when : "CLK&D0&!Q0&D1&!Q1";
      value : 0.838483;
    }
    leakage_power () {
      when : "CLK&D0&Q0&D1&Q1";
      value : 0.686503;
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
      capacitance : 0.0139213;
      rise_capacitance : 0.0139082;
      fall_capacitance : 0.0139343;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.166973, 0.266113, 0.432292" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.291279, 0.310059, 0.443099" \
          );
        }
      }
      internal_power () {
        rise_power (clock_energy_7) {
          values ( \
            "0.0301294, 0.0300414, 0.0299488, 0.0298676, 0.0297943, 0.0297446, 0.0296878" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.0274041, 0.0273624, 0.0273114, 0.027271, 0.0272449, 0.0273599, 0.0284891" \
          );
        }
      }
    }
    pin (D0) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00400027;
      rise_capacitance : 0.00400017;
      fall_capacitance : 0.00400038;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.03125, -0.00625, -0.05625", \
            "0.13125, 0.0875, 0.0375", \
            "0.40625, 0.30625, 0.225" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.04375, -0.00625, -0.08125", \
            "0.11875, 0.08125, 0.01875", \
            "0.225, 0.1875, 0.1375" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.278906, 0.334766, 0.426172", \
            "0.202734, 0.258594, 0.344922", \
            "0.217969, 0.253516, 0.314453" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.263672, 0.314453, 0.405859", \
            "0.228125, 0.278906, 0.370312", \
            "0.334766, 0.375391, 0.451562" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00565939, 0.00551633, 0.0073652" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0117549, 0.0117212, 0.0135736" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00470483, 0.00463018, 0.00652683" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.010898, 0.0109196, 0.0128697" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00400359;
      rise_capacitance : 0.00400349;
      fall_capacitance : 0.00400369;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.0375, 0, -0.05", \
            "0.13125, 0.09375, 0.0375", \
            "0.4125, 0.30625, 0.225" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.04375, -0.00625, -0.08125", \
            "0.11875, 0.08125, 0.01875", \
            "0.225, 0.1875, 0.1375" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.278906, 0.334766, 0.426172", \
            "0.202734, 0.258594, 0.344922", \
            "0.217969, 0.253516, 0.314453" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.263672, 0.314453, 0.405859", \
            "0.228125, 0.278906, 0.370312", \
            "0.334766, 0.375391, 0.451562" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00565939, 0.00551633, 0.0073652" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0117549, 0.0117212, 0.0135736" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00470483, 0.00463018, 0.00652683" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.010898, 0.0109196, 0.0128697" \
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
            "0.154555, 0.248189, 0.29642, 0.370323, 0.489805, 0.688494, 1.0188", \
            "0.162658, 0.256286, 0.304525, 0.378457, 0.497934, 0.696625, 1.02691", \
            "0.17543, 0.269025, 0.317256, 0.39121, 0.510712, 0.709378, 1.03967", \
            "0.191961, 0.285394, 0.333629, 0.407614, 0.527143, 0.7258, 1.05608", \
            "0.214818, 0.307886, 0.356106, 0.430102, 0.549669, 0.74833, 1.07866", \
            "0.249906, 0.342492, 0.390633, 0.464603, 0.584176, 0.782855, 1.11324", \
            "0.296361, 0.391, 0.439107, 0.512977, 0.632512, 0.831305, 1.1617" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0438886, 0.128195, 0.185044, 0.281306, 0.449077, 0.733791, 1.21309", \
            "0.0439063, 0.128221, 0.185115, 0.281334, 0.449042, 0.733958, 1.21384", \
            "0.0438525, 0.128298, 0.185142, 0.28136, 0.449053, 0.733962, 1.21323", \
            "0.0436766, 0.128248, 0.185202, 0.281405, 0.449135, 0.73398, 1.21382", \
            "0.0434274, 0.128309, 0.18521, 0.281417, 0.449178, 0.734018, 1.21368", \
            "0.0440642, 0.128292, 0.185106, 0.281395, 0.449189, 0.734003, 1.21383", \
            "0.0485677, 0.129732, 0.185601, 0.281527, 0.449038, 0.733821, 1.2137" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.382202, 0.529402, 0.592101, 0.675201, 0.791952, 0.964665, 1.23529", \
            "0.390277, 0.53742, 0.600161, 0.683262, 0.800056, 0.972795, 1.24344", \
            "0.402966, 0.549875, 0.612704, 0.695867, 0.812739, 0.985506, 1.25617", \
            "0.419261, 0.565949, 0.628868, 0.712135, 0.829043, 1.00186, 1.27255", \
            "0.44147, 0.587969, 0.65095, 0.734264, 0.851247, 1.02408, 1.29473", \
            "0.474823, 0.621299, 0.6843, 0.767633, 0.884622, 1.05745, 1.32815", \
            "0.52171, 0.668574, 0.731462, 0.814642, 0.931525, 1.10429, 1.37495" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0917956, 0.188781, 0.233893, 0.301798, 0.413977, 0.608935, 0.947853", \
            "0.0916814, 0.188755, 0.233924, 0.301977, 0.414102, 0.608966, 0.947277", \
            "0.0915913, 0.188682, 0.234049, 0.302286, 0.414392, 0.609077, 0.947806", \
            "0.0912666, 0.18863, 0.234205, 0.302499, 0.414568, 0.6092, 0.947244", \
            "0.0911229, 0.188573, 0.234322, 0.30276, 0.414879, 0.609058, 0.947992", \
            "0.0911653, 0.188596, 0.234346, 0.302764, 0.414911, 0.608542, 0.947124", \
            "0.0915154, 0.188648, 0.234122, 0.302464, 0.414494, 0.609101, 0.947381" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.026311, 0.0265272, 0.0266648, 0.0267069, 0.0267845, 0.0268266, 0.0268951", \
            "0.0263336, 0.0265456, 0.026685, 0.0267289, 0.0268066, 0.026847, 0.0269201", \
            "0.0265083, 0.0267096, 0.0268493, 0.0268951, 0.0269747, 0.0270172, 0.0270918", \
            "0.0268571, 0.0270323, 0.0271765, 0.027225, 0.0273106, 0.0273559, 0.0274342", \
            "0.0274576, 0.0275971, 0.0277381, 0.0277884, 0.0278805, 0.0279337, 0.0280044", \
            "0.0284916, 0.0285685, 0.0286944, 0.0287401, 0.0288376, 0.0289044, 0.0289935", \
            "0.0300138, 0.0300403, 0.0301387, 0.0301682, 0.0302658, 0.0303408, 0.0304419" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0264439, 0.0256057, 0.0255668, 0.0255608, 0.0255706, 0.025589, 0.025611", \
            "0.0264599, 0.025622, 0.0255862, 0.0255801, 0.0255898, 0.0256093, 0.0256308", \
            "0.0266225, 0.025785, 0.0257552, 0.0257475, 0.0257583, 0.0257782, 0.0258007", \
            "0.0269695, 0.0261313, 0.0261113, 0.0261042, 0.026114, 0.0261335, 0.0261573", \
            "0.0275431, 0.0267155, 0.0267001, 0.0266938, 0.0267037, 0.026724, 0.0267476", \
            "0.0284561, 0.027677, 0.0276585, 0.0276516, 0.0276628, 0.0276808, 0.0277044", \
            "0.0297671, 0.029148, 0.0291235, 0.0291145, 0.029123, 0.029141, 0.0291636" \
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
            "0.151743, 0.245938, 0.294134, 0.367995, 0.487449, 0.686011, 1.01626", \
            "0.159827, 0.254052, 0.302247, 0.376129, 0.495584, 0.694145, 1.02439", \
            "0.172569, 0.26679, 0.314996, 0.388895, 0.50838, 0.706918, 1.03717", \
            "0.189035, 0.283205, 0.331408, 0.405336, 0.524845, 0.723369, 1.05362", \
            "0.211823, 0.305763, 0.353962, 0.427889, 0.547422, 0.745937, 1.07624", \
            "0.246928, 0.340466, 0.38858, 0.462485, 0.582007, 0.78052, 1.11085", \
            "0.293295, 0.389073, 0.43717, 0.510962, 0.630437, 0.829056, 1.15937" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0435424, 0.127839, 0.184518, 0.28068, 0.448165, 0.732936, 1.21221", \
            "0.0435679, 0.127822, 0.184617, 0.280703, 0.448205, 0.73307, 1.2129", \
            "0.0435914, 0.127895, 0.184708, 0.280742, 0.448286, 0.733062, 1.21233", \
            "0.0434969, 0.127985, 0.184622, 0.280801, 0.448207, 0.733071, 1.21287", \
            "0.0432093, 0.127959, 0.184735, 0.280809, 0.448354, 0.733077, 1.21257", \
            "0.0438964, 0.127988, 0.184623, 0.280778, 0.448304, 0.733013, 1.21288", \
            "0.0485669, 0.129296, 0.185186, 0.280883, 0.448236, 0.732955, 1.21276" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.379364, 0.528193, 0.591256, 0.674586, 0.79151, 0.964342, 1.23507", \
            "0.387464, 0.536219, 0.599328, 0.68266, 0.799623, 0.972479, 1.24323", \
            "0.400164, 0.548682, 0.611885, 0.695282, 0.812319, 0.9852, 1.25596", \
            "0.416476, 0.564771, 0.628055, 0.711562, 0.828638, 1.00157, 1.27235", \
            "0.438709, 0.586805, 0.650156, 0.733712, 0.850856, 1.02381, 1.29455", \
            "0.472111, 0.620165, 0.683524, 0.767095, 0.884257, 1.0572, 1.32801", \
            "0.519021, 0.667512, 0.730735, 0.814153, 0.931216, 1.10412, 1.3749" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0901797, 0.1878, 0.232907, 0.300891, 0.413108, 0.608215, 0.9473", \
            "0.0901116, 0.187751, 0.232977, 0.301057, 0.413227, 0.608234, 0.946707", \
            "0.0899699, 0.187653, 0.233073, 0.301348, 0.413504, 0.608333, 0.947248", \
            "0.0897738, 0.187647, 0.23322, 0.301556, 0.413622, 0.60845, 0.946669", \
            "0.0896521, 0.187586, 0.233304, 0.301765, 0.413968, 0.608301, 0.947448", \
            "0.0896124, 0.187608, 0.233354, 0.301825, 0.413987, 0.607817, 0.946549", \
            "0.0899624, 0.187698, 0.233182, 0.301547, 0.413618, 0.608375, 0.946816" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.026311, 0.0265272, 0.0266648, 0.0267069, 0.0267845, 0.0268266, 0.0268951", \
            "0.0263336, 0.0265456, 0.026685, 0.0267289, 0.0268066, 0.026847, 0.0269201", \
            "0.0265083, 0.0267096, 0.0268493, 0.0268951, 0.0269747, 0.0270172, 0.0270918", \
            "0.0268571, 0.0270323, 0.0271765, 0.027225, 0.0273106, 0.0273559, 0.0274342", \
            "0.0274576, 0.0275971, 0.0277381, 0.0277884, 0.0278805, 0.0279337, 0.0280044", \
            "0.0284916, 0.0285685, 0.0286944, 0.0287401, 0.0288376, 0.0289044, 0.0289935", \
            "0.0300138, 0.0300403, 0.0301387, 0.0301682, 0.0302658, 0.0303408, 0.0304419" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0264439, 0.0256057, 0.0255668, 0.0255608, 0.0255706, 0.025589, 0.025611", \
            "0.0264599, 0.025622, 0.0255862, 0.0255801, 0.0255898, 0.0256093, 0.0256308", \
            "0.0266225, 0.025785, 0.0257552, 0.0257475, 0.0257583, 0.0257782, 0.0258007", \
            "0.0269695, 0.0261313, 0.0261113, 0.0261042, 0.026114, 0.0261335, 0.0261573", \
            "0.0275431, 0.0267155, 0.0267001, 0.0266938, 0.0267037, 0.026724, 0.0267476", \
            "0.0284561, 0.027677, 0.0276585, 0.0276516, 0.0276628, 0.0276808, 0.0277044", \
            "0.0297671, 0.029148, 0.0291235, 0.0291145, 0.029123, 0.029141, 0.0291636" \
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
  cell (spire_plf2_1) {
    area : 111.2832;
    cell_leakage_power : 0.659465;
    leakage_power () {
      when : "!CLK&!D0&!Q0&!D1&!Q1";
      value : 0.635223;
    }
    leakage_power () {
      when : "!CLK&!D0&Q0&!D1&Q1";
      value : 0.623061;
    }
    leakage_power () {
      when : "!CLK&D0&!Q0&D1&!Q1";
      value : 0.70513;
    }
    leakage_power () {
      when : "!CLK&D0&Q0&D1&Q1";
      value : 0.553154;
    }
    leakage_power () {
      when : "CLK&!D0&!Q0&!D1&!Q1";
      value : 0.695872;
    }
    leakage_power () {
      when : "CLK&!D0&Q0&!D1&Q1";
      value : 0.683711;
    }
    leakage_power () {
      when : "CLK&D0&!Q0&D1&!Q1";
      value : 0.765767;
    }
    leakage_power () {
      when : "CLK&D0&Q0&D1&Q1";
      value : 0.613804;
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
      capacitance : 0.0107862;
      rise_capacitance : 0.0107809;
      fall_capacitance : 0.0107915;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.127305, 0.239746, 0.494792" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.156596, 0.199316, 0.329687" \
          );
        }
      }
      internal_power () {
        rise_power (clock_energy_7) {
          values ( \
            "0.00865323, 0.00855276, 0.00843931, 0.00836367, 0.00835719, 0.00845798, 0.0086271" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.0197124, 0.0196321, 0.0195347, 0.019451, 0.0194387, 0.0195585, 0.019732" \
          );
        }
      }
    }
    pin (D0) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00399975;
      rise_capacitance : 0.00399972;
      fall_capacitance : 0.00399978;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.03125, -0.00625, 0.0625", \
            "0.13125, 0.0875, 0.15625", \
            "0.41875, 0.30625, 0.50625" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.0625, 0.03125, 0.01875", \
            "0.1375, 0.1125, 0.1", \
            "0.30625, 0.225, 0.2125" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.0960938, 0.146875, 0.228125", \
            "0.131641, 0.162109, 0.228125", \
            "0.283984, 0.283984, 0.309375" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.111328, 0.162109, 0.492187", \
            "0.192578, 0.238281, 0.426172", \
            "0.451562, 0.466797, 0.842578" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00615861, 0.00604926, 0.00793549" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.01186, 0.0118663, 0.0137367" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00464828, 0.00458599, 0.00648488" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0108357, 0.0108658, 0.0128179" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00396228;
      rise_capacitance : 0.00396224;
      fall_capacitance : 0.00396233;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.0375, -0.00625, 0.05", \
            "0.13125, 0.09375, 0.14375", \
            "0.425, 0.3125, 0.4375" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.0625, 0.03125, 0.01875", \
            "0.1375, 0.1125, 0.1", \
            "0.3, 0.225, 0.2125" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.0910156, 0.146875, 0.228125", \
            "0.131641, 0.162109, 0.223047", \
            "0.278906, 0.278906, 0.304297" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.111328, 0.162109, 0.390625", \
            "0.192578, 0.233203, 0.416016", \
            "0.451562, 0.461719, 0.796875" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00615861, 0.00604926, 0.00793549" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.01186, 0.0118663, 0.0137367" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00464828, 0.00458599, 0.00648488" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0108357, 0.0108658, 0.0128179" \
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
            "0.129511, 0.229909, 0.301822, 0.396146, 0.517383, 0.714368, 1.04328", \
            "0.137638, 0.236663, 0.307084, 0.400336, 0.521609, 0.718654, 1.04757", \
            "0.151113, 0.24794, 0.315984, 0.40761, 0.528853, 0.726031, 1.05507", \
            "0.1691, 0.264447, 0.331045, 0.421714, 0.542911, 0.740235, 1.06932", \
            "0.193862, 0.290491, 0.35894, 0.45106, 0.572361, 0.769622, 1.09866", \
            "0.229936, 0.339036, 0.421717, 0.524611, 0.646289, 0.842676, 1.17127", \
            "0.274871, 0.438062, 0.576724, 0.706853, 0.827696, 1.02052, 1.34689" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0367856, 0.171047, 0.243706, 0.333048, 0.476216, 0.739444, 1.21452", \
            "0.0367977, 0.167807, 0.239961, 0.330214, 0.475101, 0.738846, 1.21506", \
            "0.0367843, 0.162679, 0.234147, 0.325589, 0.473041, 0.739007, 1.21506", \
            "0.0367341, 0.159608, 0.230592, 0.322839, 0.47145, 0.738922, 1.21482", \
            "0.0366872, 0.163718, 0.235316, 0.326686, 0.473386, 0.738979, 1.21478", \
            "0.0390933, 0.194595, 0.271433, 0.355421, 0.487055, 0.74085, 1.21414", \
            "0.045458, 0.324008, 0.40407, 0.453928, 0.52661, 0.744929, 1.21548" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.384417, 0.527969, 0.58737, 0.667913, 0.782799, 0.954506, 1.22458", \
            "0.389608, 0.532896, 0.592311, 0.672807, 0.787707, 0.959413, 1.22954", \
            "0.397848, 0.540737, 0.600026, 0.680469, 0.795352, 0.967033, 1.2372", \
            "0.4117, 0.554162, 0.613432, 0.693903, 0.808748, 0.980429, 1.25054", \
            "0.437642, 0.580307, 0.639596, 0.720037, 0.834904, 1.00658, 1.27668", \
            "0.495815, 0.64059, 0.700004, 0.780587, 0.89542, 1.06712, 1.33715", \
            "0.607338, 0.758127, 0.817906, 0.898654, 1.01372, 1.18542, 1.45557" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.102237, 0.182138, 0.225086, 0.293802, 0.408694, 0.605808, 0.946425", \
            "0.10139, 0.181917, 0.224933, 0.293737, 0.409039, 0.605641, 0.947313", \
            "0.0998546, 0.181402, 0.224534, 0.293454, 0.408883, 0.60509, 0.947296", \
            "0.0989384, 0.181115, 0.22434, 0.293313, 0.408726, 0.605687, 0.946965", \
            "0.099486, 0.181178, 0.224435, 0.293594, 0.40868, 0.605085, 0.946964", \
            "0.105255, 0.183248, 0.225916, 0.294384, 0.409155, 0.605756, 0.946516", \
            "0.124028, 0.190688, 0.230432, 0.297232, 0.410962, 0.606748, 0.947548" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0256661, 0.025948, 0.0260225, 0.0261055, 0.0261957, 0.0262562, 0.0263337", \
            "0.0256821, 0.0259644, 0.0260433, 0.0261252, 0.0262222, 0.0262781, 0.0263682", \
            "0.0258672, 0.0261402, 0.0262211, 0.0263078, 0.0264089, 0.0264758, 0.0265577", \
            "0.0262692, 0.0265117, 0.0265907, 0.0266856, 0.026786, 0.0268651, 0.0269661", \
            "0.0269969, 0.0271734, 0.0272485, 0.027343, 0.0274619, 0.0275454, 0.0276517", \
            "0.0283736, 0.0284085, 0.0284578, 0.0285396, 0.0286642, 0.0287607, 0.0288596", \
            "0.0327641, 0.0309059, 0.0307295, 0.0306924, 0.0307589, 0.0308411, 0.0309633" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0260214, 0.0249302, 0.0248138, 0.0247449, 0.0247043, 0.0246852, 0.0246817", \
            "0.0260208, 0.0249381, 0.0248263, 0.0247588, 0.0247201, 0.0247026, 0.0246998", \
            "0.0261662, 0.0250977, 0.0249922, 0.0249289, 0.0248927, 0.0248776, 0.0248768", \
            "0.0265242, 0.0254673, 0.0253711, 0.0253095, 0.0252752, 0.0252614, 0.0252607", \
            "0.0271632, 0.0261069, 0.0260168, 0.0259539, 0.0259174, 0.0259022, 0.0259013", \
            "0.0284044, 0.0273144, 0.027207, 0.0271302, 0.0270815, 0.0270572, 0.0270498", \
            "0.0305838, 0.0293717, 0.0292084, 0.0290763, 0.0289801, 0.0289189, 0.0288868" \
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
            "0.129296, 0.230564, 0.301017, 0.393004, 0.513723, 0.710624, 1.0396", \
            "0.137358, 0.237331, 0.306395, 0.397452, 0.518198, 0.715204, 1.04411", \
            "0.150731, 0.248672, 0.315491, 0.40511, 0.525865, 0.722977, 1.05202", \
            "0.168652, 0.265307, 0.330762, 0.419516, 0.540246, 0.737477, 1.0666", \
            "0.193536, 0.291521, 0.358783, 0.448825, 0.569611, 0.76678, 1.09579", \
            "0.230113, 0.340367, 0.42131, 0.52103, 0.641942, 0.838261, 1.16686", \
            "0.275984, 0.44003, 0.572834, 0.696388, 0.81618, 1.00927, 1.33577" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.038431, 0.17018, 0.240021, 0.329182, 0.47347, 0.738671, 1.21428", \
            "0.0384104, 0.167124, 0.236623, 0.326528, 0.472368, 0.738223, 1.21481", \
            "0.0383926, 0.162336, 0.231147, 0.32232, 0.470579, 0.738324, 1.2148", \
            "0.0383135, 0.159463, 0.227972, 0.319787, 0.469265, 0.738223, 1.21453", \
            "0.0383363, 0.163478, 0.232429, 0.323388, 0.471011, 0.738326, 1.21452", \
            "0.0410728, 0.193248, 0.266456, 0.35027, 0.483173, 0.739895, 1.214", \
            "0.0485201, 0.315202, 0.390034, 0.440523, 0.518544, 0.743498, 1.21504" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.377249, 0.519887, 0.579126, 0.659563, 0.774426, 0.946159, 1.21627", \
            "0.382679, 0.525116, 0.584332, 0.664735, 0.779653, 0.951318, 1.22144", \
            "0.391415, 0.533362, 0.592553, 0.67298, 0.787868, 0.959549, 1.22968", \
            "0.405629, 0.547313, 0.606484, 0.686867, 0.801735, 0.97345, 1.24348", \
            "0.431578, 0.573458, 0.6326, 0.713028, 0.8279, 0.999588, 1.26965", \
            "0.488526, 0.632437, 0.69167, 0.772181, 0.886997, 1.05871, 1.32879", \
            "0.59517, 0.744903, 0.804396, 0.884919, 0.99984, 1.17149, 1.44155" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.100836, 0.182419, 0.225348, 0.294057, 0.409101, 0.606023, 0.946598", \
            "0.100224, 0.182244, 0.225237, 0.29389, 0.408911, 0.605525, 0.947523", \
            "0.0990636, 0.181934, 0.224944, 0.29379, 0.408931, 0.605438, 0.947502", \
            "0.0980338, 0.181641, 0.224881, 0.293647, 0.409123, 0.605911, 0.947076", \
            "0.0985555, 0.181713, 0.224875, 0.29359, 0.408924, 0.605377, 0.947105", \
            "0.103705, 0.183433, 0.226081, 0.294632, 0.409371, 0.60599, 0.946731", \
            "0.121461, 0.189899, 0.230105, 0.297086, 0.410915, 0.60641, 0.947903" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0256661, 0.025948, 0.0260225, 0.0261055, 0.0261957, 0.0262562, 0.0263337", \
            "0.0256821, 0.0259644, 0.0260433, 0.0261252, 0.0262222, 0.0262781, 0.0263682", \
            "0.0258672, 0.0261402, 0.0262211, 0.0263078, 0.0264089, 0.0264758, 0.0265577", \
            "0.0262692, 0.0265117, 0.0265907, 0.0266856, 0.026786, 0.0268651, 0.0269661", \
            "0.0269969, 0.0271734, 0.0272485, 0.027343, 0.0274619, 0.0275454, 0.0276517", \
            "0.0283736, 0.0284085, 0.0284578, 0.0285396, 0.0286642, 0.0287607, 0.0288596", \
            "0.0327641, 0.0309059, 0.0307295, 0.0306924, 0.0307589, 0.0308411, 0.0309633" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0260214, 0.0249302, 0.0248138, 0.0247449, 0.0247043, 0.0246852, 0.0246817", \
            "0.0260208, 0.0249381, 0.0248263, 0.0247588, 0.0247201, 0.0247026, 0.0246998", \
            "0.0261662, 0.0250977, 0.0249922, 0.0249289, 0.0248927, 0.0248776, 0.0248768", \
            "0.0265242, 0.0254673, 0.0253711, 0.0253095, 0.0252752, 0.0252614, 0.0252607", \
            "0.0271632, 0.0261069, 0.0260168, 0.0259539, 0.0259174, 0.0259022, 0.0259013", \
            "0.0284044, 0.0273144, 0.027207, 0.0271302, 0.0270815, 0.0270572, 0.0270498", \
            "0.0305838, 0.0293717, 0.0292084, 0.0290763, 0.0289801, 0.0289189, 0.0288868" \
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
