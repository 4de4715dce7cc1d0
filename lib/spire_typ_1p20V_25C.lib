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
    area : 70.1568;
    cell_leakage_power : 0.351705;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 0.33899;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 0.332909;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 0.373944;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 0.297956;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 0.370503;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 0.364413;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 0.405457;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 0.329469;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00680882;
      rise_capacitance : 0.00680542;
      fall_capacitance : 0.00681223;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.127305, 0.235352, 0.40625" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.179043, 0.199316, 0.259896" \
          );
        }
      }
      internal_power () {
        rise_power (clock_energy_7) {
          values ( \
            "0.0102984, 0.0102706, 0.0105493, 0.0111674, 0.0120895, 0.013438, 0.0152884" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.0151595, 0.0150535, 0.0149683, 0.0149216, 0.0149268, 0.0150173, 0.0151756" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00399998;
      rise_capacitance : 0.00399994;
      fall_capacitance : 0.00400002;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.03125, -0.00625, -0.05625", \
            "0.125, 0.0875, 0.0375", \
            "0.4125, 0.3, 0.23125" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.0625, 0.025, -0.0375", \
            "0.14375, 0.10625, 0.05", \
            "0.3, 0.21875, 0.16875" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.0960938, 0.157031, 0.258594", \
            "0.131641, 0.162109, 0.228125", \
            "0.278906, 0.273828, 0.289062" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.111328, 0.162109, 0.26875", \
            "0.192578, 0.228125, 0.314453", \
            "0.436328, 0.43125, 0.497266" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00611604, 0.00599552, 0.00787482" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0119428, 0.0119377, 0.0138028" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00466402, 0.00459224, 0.00648843" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0108508, 0.0108747, 0.0128262" \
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
            "0.13082, 0.226462, 0.292795, 0.383201, 0.504229, 0.701464, 1.03044", \
            "0.138765, 0.233087, 0.297823, 0.387066, 0.508116, 0.705419, 1.03459", \
            "0.152103, 0.243684, 0.305037, 0.391886, 0.512878, 0.710351, 1.03957", \
            "0.170062, 0.258952, 0.316724, 0.401027, 0.521986, 0.719739, 1.04919", \
            "0.194949, 0.28184, 0.336838, 0.419167, 0.540168, 0.738151, 1.06763", \
            "0.231402, 0.317754, 0.371172, 0.452694, 0.573793, 0.771844, 1.10148", \
            "0.277032, 0.366389, 0.419861, 0.50277, 0.624257, 0.822276, 1.15196" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0368824, 0.159653, 0.230316, 0.322502, 0.47135, 0.738884, 1.21482", \
            "0.0369015, 0.15629, 0.226422, 0.319336, 0.470123, 0.738518, 1.21379", \
            "0.0369563, 0.149086, 0.218053, 0.312723, 0.467075, 0.737955, 1.21506", \
            "0.0369349, 0.141773, 0.209251, 0.305534, 0.46386, 0.737229, 1.21423", \
            "0.0370319, 0.136327, 0.202653, 0.300214, 0.461421, 0.737023, 1.21464", \
            "0.0392026, 0.13357, 0.199377, 0.297781, 0.460367, 0.737683, 1.2147", \
            "0.0441423, 0.13557, 0.201743, 0.29992, 0.462255, 0.738169, 1.21478" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.375748, 0.518409, 0.577767, 0.658299, 0.773166, 0.944901, 1.21499", \
            "0.380742, 0.523205, 0.582388, 0.662894, 0.77782, 0.94955, 1.21975", \
            "0.387353, 0.529181, 0.588373, 0.668849, 0.783727, 0.955445, 1.22559", \
            "0.397994, 0.539202, 0.598353, 0.678701, 0.79353, 0.965282, 1.23541", \
            "0.417034, 0.557637, 0.616745, 0.697053, 0.811898, 0.983646, 1.25375", \
            "0.452304, 0.592587, 0.651711, 0.732027, 0.846856, 1.01853, 1.28864", \
            "0.509479, 0.650126, 0.709172, 0.789586, 0.904396, 1.07607, 1.34626" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0992177, 0.181295, 0.224559, 0.293598, 0.408572, 0.605227, 0.947023", \
            "0.0984277, 0.180938, 0.224298, 0.293346, 0.408721, 0.605993, 0.945609", \
            "0.0966128, 0.180289, 0.22384, 0.293329, 0.408544, 0.605497, 0.947316", \
            "0.09477, 0.179638, 0.223414, 0.29288, 0.408276, 0.605407, 0.946132", \
            "0.0933783, 0.179314, 0.223156, 0.292689, 0.408078, 0.605367, 0.946796", \
            "0.0926415, 0.17905, 0.222913, 0.292722, 0.408064, 0.604928, 0.946901", \
            "0.0930474, 0.178991, 0.223169, 0.292832, 0.408231, 0.604951, 0.946795" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.025521, 0.025845, 0.0259554, 0.0260626, 0.0261671, 0.0262493, 0.0263488", \
            "0.025527, 0.0258575, 0.0259694, 0.0260811, 0.0261928, 0.0262609, 0.0263692", \
            "0.0256987, 0.0260244, 0.0261452, 0.0262505, 0.0263711, 0.0264541, 0.0265421", \
            "0.0260818, 0.0263784, 0.026501, 0.0266111, 0.0267328, 0.0268234, 0.0269207", \
            "0.0267478, 0.026977, 0.0270994, 0.0272117, 0.0273427, 0.0274407, 0.0275464", \
            "0.0278512, 0.0279796, 0.0280864, 0.0281859, 0.0283182, 0.0284224, 0.0285339", \
            "0.0295299, 0.029519, 0.0295967, 0.0296762, 0.029808, 0.0299101, 0.0300313" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0260493, 0.0250786, 0.0249806, 0.0249183, 0.0248739, 0.0248432, 0.0248354", \
            "0.026043, 0.0250804, 0.0249861, 0.0249245, 0.0248809, 0.0248539, 0.0248443", \
            "0.0261762, 0.025232, 0.0251437, 0.0250824, 0.0250403, 0.0250173, 0.0250086", \
            "0.0265141, 0.0255841, 0.0255021, 0.0254424, 0.0254006, 0.0253787, 0.0253716", \
            "0.0270878, 0.0261713, 0.0260946, 0.0260354, 0.0259944, 0.0259736, 0.0259669", \
            "0.0280407, 0.0271551, 0.0270745, 0.0270149, 0.0269726, 0.0269509, 0.0269459", \
            "0.0294678, 0.0286697, 0.028589, 0.028527, 0.0284839, 0.0284602, 0.0284523" \
          );
        }
      }
    }
  }
  cell (spire_plf2_1) {
    area : 113.7024;
    cell_leakage_power : 0.672552;
    leakage_power () {
      when : "!CLK&!D0&!Q0&!D1&!Q1";
      value : 0.654429;
    }
    leakage_power () {
      when : "!CLK&!D0&Q0&!D1&Q1";
      value : 0.642271;
    }
    leakage_power () {
      when : "!CLK&D0&!Q0&D1&!Q1";
      value : 0.72434;
    }
    leakage_power () {
      when : "!CLK&D0&Q0&D1&Q1";
      value : 0.57236;
    }
    leakage_power () {
      when : "CLK&!D0&!Q0&!D1&!Q1";
      value : 0.702834;
    }
    leakage_power () {
      when : "CLK&!D0&Q0&!D1&Q1";
      value : 0.690673;
    }
    leakage_power () {
      when : "CLK&D0&!Q0&D1&!Q1";
      value : 0.772742;
    }
    leakage_power () {
      when : "CLK&D0&Q0&D1&Q1";
      value : 0.620765;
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
      capacitance : 0.0110702;
      rise_capacitance : 0.0110624;
      fall_capacitance : 0.011078;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.127305, 0.239746, 0.40625" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.171561, 0.199316, 0.277344" \
          );
        }
      }
      internal_power () {
        rise_power (clock_energy_7) {
          values ( \
            "0.0124201, 0.0124094, 0.0126751, 0.0132637, 0.0141749, 0.0155491, 0.0174345" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.0215411, 0.0214473, 0.0213571, 0.0212943, 0.0212968, 0.0214576, 0.0216873" \
          );
        }
      }
    }
    pin (D0) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00399977;
      rise_capacitance : 0.00399977;
      fall_capacitance : 0.00399978;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.03125, -0.00625, -0.05", \
            "0.13125, 0.0875, 0.0375", \
            "0.41875, 0.3, 0.2375" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.06875, 0.03125, -0.025", \
            "0.14375, 0.10625, 0.05625", \
            "0.33125, 0.225, 0.175" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.0910156, 0.146875, 0.253516", \
            "0.136719, 0.162109, 0.228125", \
            "0.299219, 0.283984, 0.289062" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.111328, 0.162109, 0.263672", \
            "0.207813, 0.233203, 0.319531", \
            "0.492187, 0.461719, 0.5125" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00609684, 0.00598695, 0.00786866" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0118604, 0.0118665, 0.0137361" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00465112, 0.00458768, 0.00648583" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.010836, 0.0108665, 0.0128188" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00396207;
      rise_capacitance : 0.00396205;
      fall_capacitance : 0.0039621;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.03125, -0.00625, -0.05", \
            "0.13125, 0.0875, 0.04375", \
            "0.43125, 0.3125, 0.24375" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.0625, 0.03125, -0.03125", \
            "0.14375, 0.10625, 0.05625", \
            "0.325, 0.225, 0.16875" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.0910156, 0.146875, 0.253516", \
            "0.131641, 0.162109, 0.228125", \
            "0.289062, 0.278906, 0.289062" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.111328, 0.162109, 0.263672", \
            "0.202734, 0.233203, 0.319531", \
            "0.487109, 0.456641, 0.507422" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00609684, 0.00598695, 0.00786866" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0118604, 0.0118665, 0.0137361" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00465112, 0.00458768, 0.00648583" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.010836, 0.0108665, 0.0128188" \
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
            "0.129498, 0.239814, 0.322184, 0.422659, 0.544006, 0.740505, 1.06904", \
            "0.13766, 0.244882, 0.324163, 0.422765, 0.544102, 0.74065, 1.06938", \
            "0.151256, 0.252604, 0.325899, 0.420722, 0.54192, 0.738871, 1.06769", \
            "0.169474, 0.265034, 0.332209, 0.422921, 0.544068, 0.741329, 1.07039", \
            "0.194568, 0.285763, 0.348047, 0.435447, 0.556561, 0.754137, 1.08342", \
            "0.231171, 0.320217, 0.379441, 0.465199, 0.586463, 0.784219, 1.11369", \
            "0.276808, 0.367887, 0.426414, 0.5134, 0.635047, 0.832829, 1.16235" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0366909, 0.194283, 0.268928, 0.352227, 0.484416, 0.740226, 1.21467", \
            "0.0366265, 0.187441, 0.261435, 0.346464, 0.481825, 0.739959, 1.21422", \
            "0.0365474, 0.174172, 0.246757, 0.335345, 0.477016, 0.738727, 1.21477", \
            "0.0365598, 0.160751, 0.231647, 0.323364, 0.471478, 0.738853, 1.21436", \
            "0.036637, 0.150311, 0.219715, 0.314005, 0.467567, 0.737834, 1.21494", \
            "0.0388584, 0.144043, 0.212815, 0.309077, 0.465605, 0.737876, 1.21445", \
            "0.0441074, 0.144204, 0.213493, 0.309927, 0.46712, 0.738664, 1.21458" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.399618, 0.545087, 0.604682, 0.685334, 0.800331, 0.972083, 1.24225", \
            "0.402504, 0.547406, 0.606942, 0.687541, 0.802502, 0.974294, 1.24445", \
            "0.404949, 0.548918, 0.608255, 0.688813, 0.803736, 0.975509, 1.24558", \
            "0.411403, 0.554203, 0.613495, 0.693955, 0.808839, 0.980504, 1.25063", \
            "0.426992, 0.568866, 0.628101, 0.70849, 0.823327, 0.995031, 1.26516", \
            "0.460161, 0.601391, 0.660619, 0.740927, 0.85579, 1.02748, 1.29755", \
            "0.515441, 0.656979, 0.716139, 0.796501, 0.91134, 1.08298, 1.35308" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.10725, 0.184098, 0.226371, 0.294826, 0.409491, 0.606032, 0.947226", \
            "0.105696, 0.183653, 0.22588, 0.294395, 0.409414, 0.605768, 0.946759", \
            "0.102481, 0.182383, 0.225209, 0.293979, 0.409096, 0.605711, 0.947008", \
            "0.0991101, 0.181204, 0.224439, 0.293397, 0.408398, 0.605297, 0.946377", \
            "0.0965769, 0.180239, 0.223811, 0.293002, 0.408571, 0.605394, 0.947183", \
            "0.0950489, 0.179692, 0.223286, 0.292967, 0.40843, 0.605303, 0.946216", \
            "0.0952633, 0.179833, 0.223569, 0.293022, 0.408165, 0.605007, 0.946301" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0258457, 0.0260772, 0.0261427, 0.0262109, 0.0263086, 0.0263648, 0.0264559", \
            "0.0258312, 0.0260738, 0.0261439, 0.0262211, 0.026304, 0.0263809, 0.0264688", \
            "0.0259518, 0.0262032, 0.0262779, 0.0263577, 0.0264609, 0.0265258, 0.0266032", \
            "0.0262771, 0.0265157, 0.0265942, 0.0266799, 0.0267836, 0.0268665, 0.0269522", \
            "0.0268917, 0.0270832, 0.0271651, 0.0272555, 0.0273729, 0.0274561, 0.0275547", \
            "0.027945, 0.0280566, 0.0281322, 0.0282173, 0.0283407, 0.0284279, 0.0285212", \
            "0.0295518, 0.0295544, 0.0296093, 0.029682, 0.0297974, 0.0298972, 0.0300049" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.026226, 0.0250684, 0.0249376, 0.0248568, 0.0248067, 0.0247795, 0.0247712", \
            "0.0261921, 0.025056, 0.0249308, 0.0248539, 0.0248061, 0.0247838, 0.0247768", \
            "0.0262563, 0.0251598, 0.0250489, 0.0249791, 0.024939, 0.0249207, 0.0249175", \
            "0.0265179, 0.0254592, 0.025362, 0.0253013, 0.0252673, 0.0252539, 0.0252546", \
            "0.0270272, 0.025996, 0.0259115, 0.0258566, 0.025827, 0.0258177, 0.0258217", \
            "0.027943, 0.0269518, 0.0268663, 0.0268136, 0.0267861, 0.026779, 0.0267849", \
            "0.0293538, 0.0284431, 0.0283539, 0.0282996, 0.0282737, 0.0282672, 0.0282748" \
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
            "0.129501, 0.240424, 0.320787, 0.418258, 0.538992, 0.735433, 1.064", \
            "0.137538, 0.245517, 0.323008, 0.418849, 0.539551, 0.736148, 1.06487", \
            "0.150837, 0.253281, 0.325147, 0.417653, 0.538327, 0.735246, 1.06405", \
            "0.168668, 0.265758, 0.331812, 0.420661, 0.541328, 0.738542, 1.06766", \
            "0.193399, 0.286517, 0.347918, 0.433796, 0.5545, 0.752021, 1.08129", \
            "0.229544, 0.320987, 0.379485, 0.463922, 0.584789, 0.782468, 1.11194", \
            "0.274577, 0.368661, 0.426568, 0.512194, 0.633394, 0.8311, 1.1606" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.03882, 0.192074, 0.263536, 0.346681, 0.480834, 0.739373, 1.21454", \
            "0.0387485, 0.185651, 0.256562, 0.341436, 0.478261, 0.738999, 1.21413", \
            "0.0386428, 0.173185, 0.242927, 0.331326, 0.474218, 0.738035, 1.21453", \
            "0.0384832, 0.160487, 0.228923, 0.320294, 0.469218, 0.738189, 1.21414", \
            "0.0383996, 0.150638, 0.217744, 0.311643, 0.465641, 0.737332, 1.2147", \
            "0.0407317, 0.14486, 0.211463, 0.306917, 0.463941, 0.737368, 1.21419", \
            "0.045569, 0.145668, 0.212548, 0.307936, 0.465447, 0.738038, 1.21433" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.391178, 0.535509, 0.594827, 0.675364, 0.790308, 0.962051, 1.23214", \
            "0.39441, 0.538407, 0.59763, 0.678157, 0.793044, 0.964815, 1.23495", \
            "0.39798, 0.54089, 0.600102, 0.680606, 0.795473, 0.967201, 1.23723", \
            "0.405425, 0.547325, 0.606476, 0.686935, 0.801779, 0.973468, 1.24353", \
            "0.421741, 0.56278, 0.621903, 0.702359, 0.817203, 0.988901, 1.25903", \
            "0.455342, 0.595845, 0.654976, 0.735378, 0.8503, 1.022, 1.29215", \
            "0.510963, 0.651655, 0.710781, 0.79119, 0.906106, 1.07781, 1.3479" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.105401, 0.184104, 0.226439, 0.294821, 0.409454, 0.606332, 0.947547", \
            "0.104059, 0.183718, 0.226143, 0.294536, 0.409684, 0.606005, 0.947235", \
            "0.10133, 0.182657, 0.225502, 0.294217, 0.409099, 0.605688, 0.947161", \
            "0.0984112, 0.18171, 0.224761, 0.293865, 0.408895, 0.60559, 0.946639", \
            "0.0960253, 0.180947, 0.224322, 0.293507, 0.408482, 0.605447, 0.94742", \
            "0.0948775, 0.180621, 0.224081, 0.293077, 0.408618, 0.605345, 0.94637", \
            "0.0952435, 0.180752, 0.224237, 0.29322, 0.408398, 0.605346, 0.94654" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0258457, 0.0260772, 0.0261427, 0.0262109, 0.0263086, 0.0263648, 0.0264559", \
            "0.0258312, 0.0260738, 0.0261439, 0.0262211, 0.026304, 0.0263809, 0.0264688", \
            "0.0259518, 0.0262032, 0.0262779, 0.0263577, 0.0264609, 0.0265258, 0.0266032", \
            "0.0262771, 0.0265157, 0.0265942, 0.0266799, 0.0267836, 0.0268665, 0.0269522", \
            "0.0268917, 0.0270832, 0.0271651, 0.0272555, 0.0273729, 0.0274561, 0.0275547", \
            "0.027945, 0.0280566, 0.0281322, 0.0282173, 0.0283407, 0.0284279, 0.0285212", \
            "0.0295518, 0.0295544, 0.0296093, 0.029682, 0.0297974, 0.0298972, 0.0300049" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.026226, 0.0250684, 0.0249376, 0.0248568, 0.0248067, 0.0247795, 0.0247712", \
            "0.0261921, 0.025056, 0.0249308, 0.0248539, 0.0248061, 0.0247838, 0.0247768", \
            "0.0262563, 0.0251598, 0.0250489, 0.0249791, 0.024939, 0.0249207, 0.0249175", \
            "0.0265179, 0.0254592, 0.025362, 0.0253013, 0.0252673, 0.0252539, 0.0252546", \
            "0.0270272, 0.025996, 0.0259115, 0.0258566, 0.025827, 0.0258177, 0.0258217", \
            "0.027943, 0.0269518, 0.0268663, 0.0268136, 0.0267861, 0.026779, 0.0267849", \
            "0.0293538, 0.0284431, 0.0283539, 0.0282996, 0.0282737, 0.0282672, 0.0282748" \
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
