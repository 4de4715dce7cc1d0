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
    cell_leakage_power : 0.0177072;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 0.015415;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 0.0160889;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 0.0154243;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 0.0160797;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 0.0193253;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 0.0199996;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 0.019335;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 0.0199899;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00645843;
      rise_capacitance : 0.00645846;
      fall_capacitance : 0.00645841;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.369279, 0.48584, 0.708333" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.463375, 0.468262, 0.547786" \
          );
        }
      }
      internal_power () {
        rise_power (clock_energy_7) {
          values ( \
            "0.0135423, 0.013482, 0.0133962, 0.0133042, 0.0131778, 0.0129347, 0.0122599" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.0152637, 0.0152268, 0.0151829, 0.0151456, 0.0151124, 0.0150784, 0.0150962" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00389399;
      rise_capacitance : 0.00389385;
      fall_capacitance : 0.00389414;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.03125, -0.025, -0.125", \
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
            "0.380469, 0.446484, 0.563281", \
            "0.294141, 0.355078, 0.466797", \
            "0.385547, 0.426172, 0.517578" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.395703, 0.456641, 0.568359", \
            "0.405859, 0.456641, 0.563281", \
            "0.629297, 0.680078, 0.781641" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00462594, 0.00410506, 0.00395157" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00942958, 0.00898288, 0.00884054" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00421418, 0.00373487, 0.00359838" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00911624, 0.00866436, 0.00853769" \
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
            "0.368143, 0.507932, 0.583966, 0.705846, 0.887253, 1.18368, 1.67834", \
            "0.377163, 0.517066, 0.592963, 0.714624, 0.895986, 1.19248, 1.68703", \
            "0.391743, 0.531811, 0.60748, 0.72869, 0.910106, 1.20661, 1.7012", \
            "0.410221, 0.550579, 0.625958, 0.746588, 0.927948, 1.22455, 1.71915", \
            "0.43518, 0.575888, 0.650864, 0.770709, 0.95207, 1.24878, 1.74343", \
            "0.473359, 0.614578, 0.689158, 0.808041, 0.989324, 1.28619, 1.78102", \
            "0.529784, 0.671313, 0.745595, 0.863789, 1.04505, 1.34205, 1.837" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0690266, 0.196843, 0.290329, 0.43102, 0.669069, 1.07367, 1.76878", \
            "0.0691639, 0.196664, 0.289853, 0.430407, 0.669021, 1.07372, 1.76863", \
            "0.069409, 0.196311, 0.288994, 0.429606, 0.668276, 1.07351, 1.76865", \
            "0.0697982, 0.195716, 0.287924, 0.428785, 0.667729, 1.07319, 1.76833", \
            "0.0702337, 0.195079, 0.286513, 0.427584, 0.666584, 1.07284, 1.76843", \
            "0.070965, 0.194416, 0.284923, 0.425992, 0.665765, 1.0731, 1.7679", \
            "0.0714052, 0.194216, 0.283934, 0.424576, 0.664833, 1.07228, 1.7689" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.739487, 0.9274, 1.0064, 1.11716, 1.28195, 1.53911, 1.95734", \
            "0.748275, 0.936307, 1.01529, 1.1261, 1.2909, 1.54807, 1.96602", \
            "0.762588, 0.950793, 1.02978, 1.14058, 1.30539, 1.56257, 1.98055", \
            "0.780822, 0.969288, 1.0483, 1.15909, 1.32394, 1.58114, 1.99912", \
            "0.805596, 0.994339, 1.07344, 1.18428, 1.34914, 1.60639, 2.02436", \
            "0.844068, 1.03324, 1.11245, 1.22336, 1.38822, 1.64547, 2.06356", \
            "0.901446, 1.09101, 1.17027, 1.2812, 1.44607, 1.70337, 2.12149" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.120106, 0.228657, 0.29416, 0.400182, 0.580731, 0.892899, 1.43121", \
            "0.120147, 0.22871, 0.294199, 0.400394, 0.581186, 0.892944, 1.43102", \
            "0.120145, 0.228835, 0.294172, 0.400439, 0.580954, 0.893015, 1.43096", \
            "0.120233, 0.229044, 0.29408, 0.400543, 0.581207, 0.893136, 1.43112", \
            "0.120201, 0.229247, 0.29446, 0.400393, 0.581083, 0.893271, 1.43161", \
            "0.120244, 0.229502, 0.294765, 0.400765, 0.581646, 0.893278, 1.43186", \
            "0.120215, 0.22962, 0.294835, 0.400788, 0.581657, 0.893547, 1.43159" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0225191, 0.0227786, 0.0228919, 0.0230555, 0.0231772, 0.0232909, 0.0234855", \
            "0.0224339, 0.0226972, 0.0228255, 0.0229874, 0.0231124, 0.0232267, 0.0234134", \
            "0.0223827, 0.0226545, 0.0228056, 0.0229682, 0.0230903, 0.0232059, 0.0233917", \
            "0.0223815, 0.0226571, 0.0228564, 0.0230142, 0.0231387, 0.0232506, 0.0234382", \
            "0.022456, 0.0227973, 0.0230218, 0.0231747, 0.0233002, 0.023411, 0.0235974", \
            "0.0226667, 0.0232518, 0.0234595, 0.0236025, 0.0237249, 0.0238378, 0.0240351", \
            "0.0230678, 0.0244124, 0.0245873, 0.0247222, 0.0248455, 0.0249711, 0.0251708" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0215829, 0.021746, 0.0218702, 0.0219383, 0.0219585, 0.0219651, 0.0219687", \
            "0.0214857, 0.0216443, 0.0217933, 0.0218581, 0.0218783, 0.0218853, 0.0218894", \
            "0.0214159, 0.0215676, 0.0217613, 0.021823, 0.0218423, 0.0218488, 0.0218543", \
            "0.0213927, 0.0215236, 0.0217993, 0.0218579, 0.0218759, 0.0218843, 0.0218894", \
            "0.0214373, 0.0216411, 0.0219713, 0.0220257, 0.0220426, 0.02205, 0.0220562", \
            "0.0215674, 0.0221639, 0.0224555, 0.0225073, 0.0225228, 0.0225303, 0.0225358", \
            "0.0215909, 0.0234379, 0.0236828, 0.0237307, 0.0237463, 0.023753, 0.0237586" \
          );
        }
      }
    }
  }
  cell (spire_pl2_1) {
    area : 222.5664;
    cell_leakage_power : 0.0362424;
    leakage_power () {
      when : "!CLK&!D0&!Q0&!D1&!Q1";
      value : 0.0313367;
    }
    leakage_power () {
      when : "!CLK&!D0&Q0&!D1&Q1";
      value : 0.0326845;
    }
    leakage_power () {
      when : "!CLK&D0&!Q0&D1&!Q1";
      value : 0.0313549;
    }
    leakage_power () {
      when : "!CLK&D0&Q0&D1&Q1";
      value : 0.0326657;
    }
    leakage_power () {
      when : "CLK&!D0&!Q0&!D1&!Q1";
      value : 0.0398;
    }
    leakage_power () {
      when : "CLK&!D0&Q0&!D1&Q1";
      value : 0.0411487;
    }
    leakage_power () {
      when : "CLK&D0&!Q0&D1&!Q1";
      value : 0.0398194;
    }
    leakage_power () {
      when : "CLK&D0&Q0&D1&Q1";
      value : 0.0411293;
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
      capacitance : 0.0137529;
      rise_capacitance : 0.0137372;
      fall_capacitance : 0.0137686;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.317711, 0.4375, 0.671875" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.485822, 0.484082, 0.617578" \
          );
        }
      }
      internal_power () {
        rise_power (clock_energy_7) {
          values ( \
            "0.0239419, 0.0238728, 0.0237759, 0.0236511, 0.0234496, 0.023013, 0.0217411" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.022968, 0.0229374, 0.0229116, 0.0228841, 0.0228624, 0.0228564, 0.0229165" \
          );
        }
      }
    }
    pin (D0) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00389389;
      rise_capacitance : 0.00389375;
      fall_capacitance : 0.00389404;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.04375, -0.0125, -0.125", \
            "0.1625, 0.10625, -0.00625", \
            "0.425, 0.3625, 0.25" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.0625, 0.00625, -0.1125", \
            "0.175, 0.11875, 0.00625", \
            "0.375, 0.3125, 0.21875" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.375391, 0.441406, 0.568359", \
            "0.273828, 0.339844, 0.461719", \
            "0.360156, 0.410937, 0.502344" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.380469, 0.441406, 0.563281", \
            "0.355078, 0.421094, 0.537891", \
            "0.568359, 0.624219, 0.730859" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00461403, 0.00409245, 0.00393919" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0094369, 0.00898968, 0.00884694" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00420121, 0.00372038, 0.00358437" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00910156, 0.00864969, 0.00852494" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.0038972;
      rise_capacitance : 0.00389706;
      fall_capacitance : 0.00389735;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.04375, -0.0125, -0.11875", \
            "0.1625, 0.10625, -0.00625", \
            "0.425, 0.3625, 0.25" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.06875, 0.00625, -0.10625", \
            "0.18125, 0.125, 0.0125", \
            "0.375, 0.31875, 0.225" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.375391, 0.441406, 0.568359", \
            "0.273828, 0.339844, 0.461719", \
            "0.360156, 0.405859, 0.502344" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.380469, 0.441406, 0.563281", \
            "0.355078, 0.421094, 0.537891", \
            "0.568359, 0.624219, 0.735938" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00461403, 0.00409245, 0.00393919" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0094369, 0.00898968, 0.00884694" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00420121, 0.00372038, 0.00358437" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00910156, 0.00864969, 0.00852494" \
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
            "0.31377, 0.454775, 0.527989, 0.641897, 0.822409, 1.11975, 1.61481", \
            "0.324619, 0.465596, 0.538863, 0.652771, 0.833284, 1.1306, 1.62571", \
            "0.341363, 0.482423, 0.555657, 0.669521, 0.850039, 1.14734, 1.64246", \
            "0.361782, 0.502954, 0.57617, 0.689915, 0.870374, 1.16769, 1.66283", \
            "0.388566, 0.529871, 0.603083, 0.716631, 0.897032, 1.19441, 1.6895", \
            "0.429528, 0.570937, 0.644107, 0.757397, 0.937744, 1.23522, 1.7304", \
            "0.490562, 0.631873, 0.705035, 0.818124, 0.998414, 1.29599, 1.79125" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0688025, 0.191226, 0.276889, 0.418079, 0.659813, 1.07153, 1.76827", \
            "0.0688494, 0.191131, 0.2769, 0.418127, 0.659821, 1.07092, 1.76875", \
            "0.0688753, 0.191176, 0.276816, 0.417937, 0.659728, 1.07128, 1.76874", \
            "0.0689501, 0.191193, 0.276711, 0.417787, 0.659547, 1.07101, 1.76888", \
            "0.0690085, 0.19137, 0.276558, 0.417411, 0.659327, 1.07129, 1.76833", \
            "0.0691583, 0.191485, 0.276358, 0.417006, 0.658786, 1.07095, 1.76859", \
            "0.0691459, 0.19169, 0.276252, 0.416765, 0.65869, 1.07065, 1.76744" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.679862, 0.871492, 0.951144, 1.06232, 1.22738, 1.48473, 1.90298", \
            "0.690647, 0.882342, 0.961925, 1.0731, 1.23817, 1.49556, 1.91358", \
            "0.707276, 0.89902, 0.978625, 1.08983, 1.25492, 1.51234, 1.93037", \
            "0.727557, 0.919555, 0.999148, 1.1104, 1.27551, 1.53294, 1.95111", \
            "0.754379, 0.946609, 1.02629, 1.13758, 1.30271, 1.56016, 1.97834", \
            "0.795566, 0.988175, 1.06793, 1.1793, 1.34446, 1.60191, 2.01996", \
            "0.857022, 1.04989, 1.12979, 1.24121, 1.40642, 1.66382, 2.0821" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.120083, 0.231432, 0.296132, 0.401759, 0.581951, 0.894132, 1.43138", \
            "0.120068, 0.231607, 0.296139, 0.401622, 0.581958, 0.894047, 1.43073", \
            "0.12003, 0.23154, 0.296209, 0.401894, 0.581986, 0.893486, 1.43092", \
            "0.119884, 0.231737, 0.296373, 0.401776, 0.58219, 0.893335, 1.43139", \
            "0.119745, 0.232056, 0.296709, 0.402171, 0.582304, 0.893853, 1.43065", \
            "0.11947, 0.232567, 0.297051, 0.402257, 0.582344, 0.893796, 1.43095", \
            "0.119217, 0.23294, 0.297365, 0.40261, 0.582643, 0.894193, 1.43144" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0212366, 0.0215656, 0.0216553, 0.0217474, 0.021828, 0.0218943, 0.0220444", \
            "0.0211895, 0.0215156, 0.021621, 0.0217128, 0.021794, 0.0218626, 0.0220003", \
            "0.0211846, 0.0215101, 0.0216371, 0.0217315, 0.0218127, 0.0218684, 0.0220209", \
            "0.0212314, 0.0215567, 0.0217199, 0.0218126, 0.0218973, 0.0219567, 0.0221141", \
            "0.0213638, 0.0217325, 0.0219208, 0.022012, 0.0220966, 0.0221612, 0.0223049", \
            "0.02168, 0.0222444, 0.0224173, 0.0224992, 0.0225918, 0.022659, 0.0228081", \
            "0.0222405, 0.0234719, 0.0236246, 0.0237033, 0.0237998, 0.0238771, 0.0240297" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0205056, 0.0206789, 0.0207932, 0.0208715, 0.0209213, 0.0209619, 0.0209944", \
            "0.0204536, 0.0206248, 0.0207586, 0.0208358, 0.0208853, 0.0209265, 0.0209589", \
            "0.0204391, 0.0206022, 0.0207772, 0.0208527, 0.0209011, 0.0209426, 0.0209765", \
            "0.0204787, 0.0206319, 0.0208735, 0.0209473, 0.0209965, 0.0210378, 0.0210704", \
            "0.0206051, 0.0208218, 0.0211115, 0.0211829, 0.0212317, 0.0212728, 0.0213066", \
            "0.0208667, 0.0214135, 0.0216761, 0.021744, 0.0217939, 0.0218354, 0.0218685", \
            "0.0210918, 0.0227287, 0.0229584, 0.023025, 0.0230739, 0.0231136, 0.0231493" \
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
            "0.309916, 0.451556, 0.524571, 0.63834, 0.81872, 1.11593, 1.61092", \
            "0.320798, 0.462408, 0.53547, 0.649245, 0.829629, 1.12684, 1.62185", \
            "0.337604, 0.479304, 0.552319, 0.666048, 0.846438, 1.14361, 1.63867", \
            "0.358056, 0.49987, 0.572891, 0.686495, 0.866831, 1.16404, 1.65912", \
            "0.384856, 0.526827, 0.599859, 0.713272, 0.893547, 1.19082, 1.68581", \
            "0.425751, 0.567941, 0.640968, 0.754134, 0.934354, 1.2317, 1.72679", \
            "0.486705, 0.628989, 0.702029, 0.814994, 0.995138, 1.29254, 1.78772" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.068005, 0.190626, 0.276202, 0.417096, 0.658524, 1.0702, 1.76704", \
            "0.0680138, 0.190602, 0.276209, 0.417115, 0.658543, 1.06974, 1.76738", \
            "0.0681037, 0.190659, 0.276145, 0.417016, 0.658455, 1.06979, 1.76739", \
            "0.0682279, 0.190713, 0.276051, 0.416795, 0.65829, 1.06949, 1.76759", \
            "0.0684223, 0.190857, 0.27591, 0.416527, 0.658112, 1.06986, 1.76686", \
            "0.0686553, 0.190973, 0.275785, 0.416024, 0.657748, 1.06948, 1.76724", \
            "0.0688024, 0.19123, 0.27565, 0.415894, 0.657449, 1.06944, 1.76593" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.67493, 0.869583, 0.949635, 1.06118, 1.22659, 1.48424, 1.90272", \
            "0.685722, 0.880414, 0.960427, 1.07198, 1.23739, 1.49507, 1.91333", \
            "0.702358, 0.897126, 0.977131, 1.08873, 1.25416, 1.51187, 1.93013", \
            "0.722661, 0.917694, 0.99767, 1.10932, 1.27477, 1.53249, 1.95089", \
            "0.74952, 0.944759, 1.02483, 1.13652, 1.302, 1.55974, 1.97814", \
            "0.790766, 0.986307, 1.06649, 1.17826, 1.34377, 1.60151, 2.01979", \
            "0.852275, 1.04808, 1.12838, 1.24018, 1.40574, 1.66344, 2.08195" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.117799, 0.230512, 0.295091, 0.400666, 0.580969, 0.893327, 1.43072", \
            "0.11778, 0.23072, 0.295099, 0.400503, 0.580973, 0.893262, 1.43006", \
            "0.117727, 0.230603, 0.295212, 0.400825, 0.580997, 0.892657, 1.43025", \
            "0.117635, 0.230856, 0.295361, 0.400641, 0.581202, 0.892495, 1.43072", \
            "0.11736, 0.231124, 0.295685, 0.401102, 0.581325, 0.893026, 1.43001", \
            "0.117082, 0.231646, 0.296004, 0.401217, 0.581342, 0.892961, 1.43028", \
            "0.116792, 0.23203, 0.296309, 0.40155, 0.581666, 0.893394, 1.43078" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0212366, 0.0215656, 0.0216553, 0.0217474, 0.021828, 0.0218943, 0.0220444", \
            "0.0211895, 0.0215156, 0.021621, 0.0217128, 0.021794, 0.0218626, 0.0220003", \
            "0.0211846, 0.0215101, 0.0216371, 0.0217315, 0.0218127, 0.0218684, 0.0220209", \
            "0.0212314, 0.0215567, 0.0217199, 0.0218126, 0.0218973, 0.0219567, 0.0221141", \
            "0.0213638, 0.0217325, 0.0219208, 0.022012, 0.0220966, 0.0221612, 0.0223049", \
            "0.02168, 0.0222444, 0.0224173, 0.0224992, 0.0225918, 0.022659, 0.0228081", \
            "0.0222405, 0.0234719, 0.0236246, 0.0237033, 0.0237998, 0.0238771, 0.0240297" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0205056, 0.0206789, 0.0207932, 0.0208715, 0.0209213, 0.0209619, 0.0209944", \
            "0.0204536, 0.0206248, 0.0207586, 0.0208358, 0.0208853, 0.0209265, 0.0209589", \
            "0.0204391, 0.0206022, 0.0207772, 0.0208527, 0.0209011, 0.0209426, 0.0209765", \
            "0.0204787, 0.0206319, 0.0208735, 0.0209473, 0.0209965, 0.0210378, 0.0210704", \
            "0.0206051, 0.0208218, 0.0211115, 0.0211829, 0.0212317, 0.0212728, 0.0213066", \
            "0.0208667, 0.0214135, 0.0216761, 0.021744, 0.0217939, 0.0218354, 0.0218685", \
            "0.0210918, 0.0227287, 0.0229584, 0.023025, 0.0230739, 0.0231136, 0.0231493" \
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
            "0.198707, 0.327637, 0.588542" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.291279, 0.294238, 0.434375" \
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
            "0.198707, 0.327637, 0.588542" \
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
