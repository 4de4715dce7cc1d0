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
  cell (spire_plf2_1) {
    area : 111.2832;
    cell_leakage_power : 0.0295172;
    leakage_power () {
      when : "!CLK&!D0&!Q0&!D1&!Q1";
      value : 0.0284309;
    }
    leakage_power () {
      when : "!CLK&!D0&Q0&!D1&Q1";
      value : 0.0297795;
    }
    leakage_power () {
      when : "!CLK&D0&!Q0&D1&!Q1";
      value : 0.0284501;
    }
    leakage_power () {
      when : "!CLK&D0&Q0&D1&Q1";
      value : 0.02976;
    }
    leakage_power () {
      when : "CLK&!D0&!Q0&!D1&!Q1";
      value : 0.0292548;
    }
    leakage_power () {
      when : "CLK&!D0&Q0&!D1&Q1";
      value : 0.0306036;
    }
    leakage_power () {
      when : "CLK&D0&!Q0&D1&!Q1";
      value : 0.0292743;
    }
    leakage_power () {
      when : "CLK&D0&Q0&D1&Q1";
      value : 0.030584;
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
      capacitance : 0.0106301;
      rise_capacitance : 0.0106272;
      fall_capacitance : 0.0106329;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.198707, 0.327637, 0.614583" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.253867, 0.278418, 0.469271" \
          );
        }
      }
      internal_power () {
        rise_power (clock_energy_7) {
          values ( \
            "0.0070518, 0.00699792, 0.00693235, 0.00686169, 0.0067915, 0.00672895, 0.0066977" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.0157665, 0.0157347, 0.0156827, 0.0156253, 0.0155547, 0.0154713, 0.0154277" \
          );
        }
      }
    }
    pin (D0) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00389398;
      rise_capacitance : 0.00389395;
      fall_capacitance : 0.003894;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.05, -0.00625, -0.10625", \
            "0.16875, 0.1125, 0.00625", \
            "0.46875, 0.39375, 0.275" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.10625, 0.05625, -0.03125", \
            "0.21875, 0.16875, 0.08125", \
            "0.45625, 0.3875, 0.2875" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.141797, 0.202734, 0.329687", \
            "0.197656, 0.253516, 0.344922", \
            "0.446484, 0.476953, 0.537891" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.172266, 0.233203, 0.360156", \
            "0.289062, 0.339844, 0.461719", \
            "0.634375, 0.664844, 0.776563" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00500873, 0.00450898, 0.00436603" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00955369, 0.00913087, 0.00900028" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00398438, 0.00351179, 0.00337893" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0088835, 0.00843907, 0.00831617" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00385648;
      rise_capacitance : 0.00385643;
      fall_capacitance : 0.00385653;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.05, -0.00625, -0.10625", \
            "0.16875, 0.1125, 0.0125", \
            "0.475, 0.39375, 0.28125" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.10625, 0.05, -0.0375", \
            "0.2125, 0.1625, 0.075", \
            "0.44375, 0.375, 0.28125" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.136719, 0.202734, 0.329687", \
            "0.197656, 0.248437, 0.344922", \
            "0.436328, 0.466797, 0.527734" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.172266, 0.233203, 0.360156", \
            "0.283984, 0.334766, 0.461719", \
            "0.629297, 0.659766, 0.771484" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00500873, 0.00450898, 0.00436603" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00955369, 0.00913087, 0.00900028" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00398438, 0.00351179, 0.00337893" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0088835, 0.00843907, 0.00831617" \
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
            "0.21897, 0.457199, 0.66105, 0.810722, 0.978402, 1.26597, 1.75561", \
            "0.229018, 0.461303, 0.660433, 0.81034, 0.978268, 1.26624, 1.75615", \
            "0.245212, 0.465903, 0.654814, 0.804795, 0.973737, 1.26236, 1.75236", \
            "0.266364, 0.473876, 0.651426, 0.801318, 0.971409, 1.26047, 1.75075", \
            "0.295482, 0.490633, 0.656962, 0.80611, 0.97714, 1.26691, 1.75794", \
            "0.340588, 0.527991, 0.687307, 0.836051, 1.0078, 1.29824, 1.7894", \
            "0.407459, 0.60919, 0.782974, 0.933583, 1.10398, 1.39363, 1.88421" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0573039, 0.472004, 0.544867, 0.612637, 0.721549, 1.07428, 1.7684", \
            "0.0568046, 0.460336, 0.535149, 0.606551, 0.720012, 1.07378, 1.76818", \
            "0.0555956, 0.436704, 0.515465, 0.59365, 0.717766, 1.07437, 1.76869", \
            "0.0544469, 0.409747, 0.493178, 0.579023, 0.715529, 1.07477, 1.76897", \
            "0.0533189, 0.383851, 0.471376, 0.564257, 0.712525, 1.07466, 1.76857", \
            "0.0528073, 0.367804, 0.457771, 0.555198, 0.710001, 1.07493, 1.7689", \
            "0.0540804, 0.401089, 0.486556, 0.574799, 0.715087, 1.07435, 1.76843" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.666993, 0.868099, 0.947648, 1.05867, 1.22368, 1.48099, 1.89914", \
            "0.67238, 0.872693, 0.952248, 1.06333, 1.22811, 1.48548, 1.90393", \
            "0.679062, 0.878386, 0.957603, 1.06863, 1.23358, 1.49097, 1.90899", \
            "0.688985, 0.886542, 0.965754, 1.07669, 1.24171, 1.49892, 1.91729", \
            "0.706467, 0.902223, 0.98145, 1.09227, 1.25718, 1.51436, 1.93258", \
            "0.74332, 0.937938, 1.01704, 1.12779, 1.29271, 1.54998, 1.96835", \
            "0.820033, 1.01612, 1.09517, 1.20608, 1.3709, 1.62818, 2.04623" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.150825, 0.236627, 0.298357, 0.402412, 0.58197, 0.893751, 1.43143", \
            "0.149427, 0.236265, 0.298124, 0.40229, 0.582296, 0.894045, 1.43094", \
            "0.146472, 0.235704, 0.29762, 0.401993, 0.582089, 0.893447, 1.43125", \
            "0.142605, 0.234576, 0.297112, 0.401666, 0.581758, 0.893759, 1.43121", \
            "0.139233, 0.233595, 0.296496, 0.401533, 0.581754, 0.893578, 1.43143", \
            "0.136727, 0.232922, 0.296049, 0.401183, 0.581453, 0.893811, 1.43096", \
            "0.139699, 0.233749, 0.296607, 0.401486, 0.581722, 0.893578, 1.43161" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0199196, 0.0201645, 0.0202194, 0.0202996, 0.0203734, 0.0204568, 0.0205882", \
            "0.0198432, 0.0200938, 0.0201534, 0.0202335, 0.020306, 0.0203912, 0.0205166", \
            "0.0198015, 0.0200644, 0.0201212, 0.0202114, 0.0202851, 0.020368, 0.0205127", \
            "0.0198416, 0.0201089, 0.0201693, 0.0202516, 0.0203364, 0.0204262, 0.02056", \
            "0.0200073, 0.0202677, 0.0203313, 0.0204164, 0.0205054, 0.0205911, 0.020739", \
            "0.0204008, 0.0206585, 0.020718, 0.0208096, 0.0209028, 0.0210072, 0.0211498", \
            "0.0209834, 0.0213896, 0.0214451, 0.0215443, 0.0216431, 0.0217542, 0.021929" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0190285, 0.0190485, 0.019094, 0.0191394, 0.0191753, 0.0192063, 0.0192341", \
            "0.0189593, 0.0189755, 0.0190291, 0.019074, 0.0191094, 0.0191423, 0.0191697", \
            "0.0189327, 0.0189438, 0.0190099, 0.0190538, 0.0190907, 0.0191233, 0.0191513", \
            "0.0189898, 0.0189904, 0.0190794, 0.0191223, 0.0191595, 0.0191927, 0.0192214", \
            "0.019167, 0.0191835, 0.0192854, 0.019327, 0.0193646, 0.0193988, 0.0194273", \
            "0.0195195, 0.0196298, 0.01972, 0.0197619, 0.0197979, 0.0198322, 0.0198614", \
            "0.0199284, 0.0204011, 0.020485, 0.0205257, 0.0205593, 0.0205924, 0.0206207" \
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
            "0.219993, 0.456164, 0.649927, 0.792154, 0.960088, 1.24826, 1.73827", \
            "0.229988, 0.460568, 0.65032, 0.792928, 0.960984, 1.24947, 1.73978", \
            "0.24604, 0.46569, 0.646631, 0.789438, 0.958461, 1.24761, 1.73797", \
            "0.267002, 0.474162, 0.645271, 0.788071, 0.9582, 1.24771, 1.73819", \
            "0.295913, 0.491385, 0.65245, 0.794806, 0.965792, 1.2559, 1.74717", \
            "0.340904, 0.529268, 0.684054, 0.826063, 0.99765, 1.2884, 1.77975", \
            "0.408133, 0.61099, 0.779171, 0.922432, 1.09273, 1.38273, 1.87359" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0612623, 0.454584, 0.524048, 0.595058, 0.711813, 1.07349, 1.76777", \
            "0.0606655, 0.444379, 0.515681, 0.589823, 0.710927, 1.0727, 1.76827", \
            "0.0593087, 0.423376, 0.498037, 0.578698, 0.709122, 1.07349, 1.76864", \
            "0.0579106, 0.398995, 0.47796, 0.565239, 0.70672, 1.074, 1.76846", \
            "0.0567559, 0.37543, 0.458044, 0.552294, 0.704432, 1.07391, 1.76848", \
            "0.0561031, 0.360932, 0.445675, 0.544013, 0.702578, 1.07396, 1.76864", \
            "0.0576485, 0.39231, 0.472631, 0.562271, 0.706947, 1.07377, 1.7684" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.648066, 0.845858, 0.925096, 1.03599, 1.20095, 1.45827, 1.87663", \
            "0.653987, 0.851124, 0.93039, 1.04137, 1.20613, 1.46355, 1.88202", \
            "0.661884, 0.858187, 0.937205, 1.04814, 1.21312, 1.47054, 1.88874", \
            "0.673322, 0.868075, 0.947152, 1.05802, 1.22304, 1.4804, 1.8986", \
            "0.692297, 0.885537, 0.964589, 1.07546, 1.24046, 1.49777, 1.91606", \
            "0.730271, 0.922596, 1.00159, 1.11246, 1.27742, 1.53483, 1.95323", \
            "0.806502, 1.00012, 1.0791, 1.19003, 1.35492, 1.61234, 2.03035" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.146888, 0.237013, 0.298523, 0.402441, 0.582256, 0.894315, 1.43127", \
            "0.145562, 0.236619, 0.298248, 0.402424, 0.582322, 0.893788, 1.43089", \
            "0.143097, 0.236041, 0.297911, 0.402227, 0.581907, 0.894197, 1.43129", \
            "0.140128, 0.235143, 0.297506, 0.401885, 0.581938, 0.894532, 1.43191", \
            "0.136921, 0.234349, 0.296942, 0.40158, 0.58153, 0.894093, 1.43143", \
            "0.135035, 0.23389, 0.296618, 0.401519, 0.581554, 0.894412, 1.43077", \
            "0.137938, 0.234555, 0.297265, 0.401676, 0.581966, 0.894093, 1.43162" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0199196, 0.0201645, 0.0202194, 0.0202996, 0.0203734, 0.0204568, 0.0205882", \
            "0.0198432, 0.0200938, 0.0201534, 0.0202335, 0.020306, 0.0203912, 0.0205166", \
            "0.0198015, 0.0200644, 0.0201212, 0.0202114, 0.0202851, 0.020368, 0.0205127", \
            "0.0198416, 0.0201089, 0.0201693, 0.0202516, 0.0203364, 0.0204262, 0.02056", \
            "0.0200073, 0.0202677, 0.0203313, 0.0204164, 0.0205054, 0.0205911, 0.020739", \
            "0.0204008, 0.0206585, 0.020718, 0.0208096, 0.0209028, 0.0210072, 0.0211498", \
            "0.0209834, 0.0213896, 0.0214451, 0.0215443, 0.0216431, 0.0217542, 0.021929" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0190285, 0.0190485, 0.019094, 0.0191394, 0.0191753, 0.0192063, 0.0192341", \
            "0.0189593, 0.0189755, 0.0190291, 0.019074, 0.0191094, 0.0191423, 0.0191697", \
            "0.0189327, 0.0189438, 0.0190099, 0.0190538, 0.0190907, 0.0191233, 0.0191513", \
            "0.0189898, 0.0189904, 0.0190794, 0.0191223, 0.0191595, 0.0191927, 0.0192214", \
            "0.019167, 0.0191835, 0.0192854, 0.019327, 0.0193646, 0.0193988, 0.0194273", \
            "0.0195195, 0.0196298, 0.01972, 0.0197619, 0.0197979, 0.0198322, 0.0198614", \
            "0.0199284, 0.0204011, 0.020485, 0.0205257, 0.0205593, 0.0205924, 0.0206207" \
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
