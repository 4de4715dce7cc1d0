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
    area : 82.2528;
    cell_leakage_power : 1.77756;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 1.58532;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 1.71859;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 2.06165;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 1.24227;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 1.8361;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 1.97023;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 2.31329;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 1.49305;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00883767;
      rise_capacitance : 0.00883465;
      fall_capacitance : 0.00884069;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.178873, 0.279297, 0.479167" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.381068, 0.38125, 0.425651" \
          );
        }
      }
      internal_power () {
        when : "(D&Q)|(!D&!Q)";
        rise_power (clock_energy_7) {
          values ( \
            "0.0156251, 0.0155538, 0.0154689, 0.0154019, 0.0153455, 0.0153152, 0.0153214" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.0065228, 0.00646945, 0.00640182, 0.00633348, 0.00626432, 0.00620406, 0.00619518" \
          );
        }
      }
      internal_power () {
        when : "(D&!Q)|(!D&Q)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.0065228, 0.00646945, 0.00640182, 0.00633348, 0.00626432, 0.00620406, 0.00619518" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00385578;
      rise_capacitance : 0.00385573;
      fall_capacitance : 0.00385582;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.0898438, 0.0460937, -0.0414063", \
            "0.188281, 0.15, 0.0625", \
            "0.467187, 0.407031, 0.308594" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.144531, 0.100781, 0.01875", \
            "0.242969, 0.199219, 0.117188", \
            "0.407031, 0.363281, 0.292187" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.182422, 0.238281, 0.334766", \
            "0.157031, 0.202734, 0.294141", \
            "0.228125, 0.273828, 0.380469" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.192578, 0.243359, 0.344922", \
            "0.223047, 0.26875, 0.365234", \
            "0.43125, 0.461719, 0.553125" \
          );
        }
      }
      internal_power () {
        rise_power (data_energy_3) {
          values ( \
            "0.00751466, 0.00709239, 0.00757137" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0123806, 0.0120332, 0.0124422" \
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
            "0.196383, 0.325583, 0.394242, 0.504855, 0.691001, 1.00182, 1.51963", \
            "0.203161, 0.332467, 0.401101, 0.511654, 0.697778, 1.00867, 1.52641", \
            "0.21518, 0.344456, 0.413109, 0.523653, 0.709736, 1.02047, 1.53834", \
            "0.231764, 0.360936, 0.429567, 0.540066, 0.72615, 1.03711, 1.55478", \
            "0.255542, 0.384392, 0.453051, 0.563565, 0.749646, 1.0606, 1.57833", \
            "0.293577, 0.421708, 0.490319, 0.600915, 0.787076, 1.09791, 1.61585", \
            "0.349555, 0.476924, 0.545482, 0.656167, 0.842485, 1.15335, 1.67141" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0564907, 0.178394, 0.266331, 0.420836, 0.687482, 1.13473, 1.87454", \
            "0.0564834, 0.178417, 0.266313, 0.420994, 0.687517, 1.1342, 1.87462", \
            "0.0564148, 0.178493, 0.266312, 0.421034, 0.687003, 1.1347, 1.8747", \
            "0.056263, 0.178661, 0.266341, 0.420928, 0.687176, 1.13343, 1.87471", \
            "0.055951, 0.178689, 0.266356, 0.420589, 0.687294, 1.13374, 1.87533", \
            "0.0554307, 0.178686, 0.266322, 0.420854, 0.687282, 1.13463, 1.87486", \
            "0.0569802, 0.178379, 0.266221, 0.420835, 0.687454, 1.13466, 1.87491" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.34382, 0.482082, 0.550321, 0.652416, 0.814585, 1.08031, 1.52112", \
            "0.350499, 0.488626, 0.556913, 0.659097, 0.821287, 1.08697, 1.52787", \
            "0.36291, 0.50096, 0.569303, 0.671565, 0.83382, 1.0995, 1.5404", \
            "0.380071, 0.517953, 0.586321, 0.688661, 0.85098, 1.11678, 1.55758", \
            "0.403889, 0.541667, 0.610095, 0.712525, 0.874817, 1.14066, 1.58146", \
            "0.440916, 0.578701, 0.647147, 0.749551, 0.911885, 1.17759, 1.61851", \
            "0.494806, 0.633041, 0.701342, 0.803535, 0.965692, 1.2313, 1.67224" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0715723, 0.181228, 0.251014, 0.368724, 0.571567, 0.921738, 1.50908", \
            "0.0714573, 0.181333, 0.251051, 0.368991, 0.571898, 0.921266, 1.50908", \
            "0.071358, 0.181307, 0.251238, 0.369036, 0.572638, 0.921498, 1.50916", \
            "0.0711919, 0.181331, 0.251466, 0.369125, 0.571934, 0.922025, 1.50918", \
            "0.0711409, 0.181286, 0.251435, 0.369009, 0.572868, 0.92189, 1.50846", \
            "0.0711135, 0.18128, 0.251607, 0.369549, 0.572457, 0.921539, 1.5092", \
            "0.0714467, 0.181297, 0.251197, 0.369039, 0.57218, 0.921144, 1.50914" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0368833, 0.0374503, 0.0375694, 0.0376535, 0.0377639, 0.0378652, 0.0378292", \
            "0.0367152, 0.0372829, 0.0373982, 0.0374817, 0.0375907, 0.0376901, 0.0376543", \
            "0.036727, 0.0372807, 0.0373975, 0.0374862, 0.0375916, 0.0376942, 0.037659", \
            "0.0370303, 0.0375647, 0.0376778, 0.037766, 0.0378761, 0.0379814, 0.0379486", \
            "0.0377057, 0.0381968, 0.0383155, 0.0384105, 0.0385295, 0.0386367, 0.038606", \
            "0.0389658, 0.0394041, 0.0395257, 0.0396224, 0.0397533, 0.0398736, 0.0398552", \
            "0.0409529, 0.0413374, 0.0414525, 0.0415564, 0.0417036, 0.0418329, 0.0418319" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0365092, 0.0366415, 0.0366737, 0.0367063, 0.0367453, 0.0367889, 0.0368285", \
            "0.0363622, 0.0364913, 0.0365214, 0.036555, 0.0365942, 0.0366381, 0.0366792", \
            "0.0364657, 0.03659, 0.0366204, 0.036655, 0.0366951, 0.0367405, 0.0367828", \
            "0.0368864, 0.0370125, 0.0370388, 0.0370722, 0.037113, 0.0371592, 0.0372023", \
            "0.0376725, 0.0377904, 0.0378213, 0.0378549, 0.0378941, 0.0379396, 0.0379839", \
            "0.0390238, 0.0391402, 0.0391782, 0.0392053, 0.0392428, 0.0392873, 0.0393321", \
            "0.0410721, 0.0412068, 0.0412435, 0.0412698, 0.0413057, 0.0413464, 0.0413912" \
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
