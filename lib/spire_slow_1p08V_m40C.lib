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
    area : 82.2528;
    cell_leakage_power : 0.0169602;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 0.0123426;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 0.0130265;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 0.0123633;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 0.0130056;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 0.0208957;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 0.0215755;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 0.020914;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 0.0215583;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00887073;
      rise_capacitance : 0.00886797;
      fall_capacitance : 0.00887349;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.198707, 0.318848, 0.557292" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.388551, 0.39707, 0.477995" \
          );
        }
      }
      internal_power () {
        when : "(D&Q)|(!D&!Q)";
        rise_power (clock_energy_7) {
          values ( \
            "0.0158168, 0.0157535, 0.0156767, 0.0156019, 0.0155377, 0.0154829, 0.0154463" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.00613361, 0.00608434, 0.00601753, 0.00595039, 0.00587435, 0.00578448, 0.0057112" \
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
            "0.00613361, 0.00608434, 0.00601753, 0.00595039, 0.00587435, 0.00578448, 0.0057112" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00386869;
      rise_capacitance : 0.00386853;
      fall_capacitance : 0.00386884;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.084375, 0.0296875, -0.0851563", \
            "0.199219, 0.15, 0.0296875", \
            "0.489063, 0.423437, 0.303125" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.128125, 0.0734375, -0.0304688", \
            "0.242969, 0.188281, 0.084375", \
            "0.461719, 0.407031, 0.308594" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.162109, 0.223047, 0.344922", \
            "0.167187, 0.217969, 0.319531", \
            "0.334766, 0.375391, 0.497266" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.1875, 0.243359, 0.365234", \
            "0.263672, 0.314453, 0.43125", \
            "0.542969, 0.583594, 0.690234" \
          );
        }
      }
      internal_power () {
        rise_power (data_energy_3) {
          values ( \
            "0.00720529, 0.00667635, 0.00648088" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.012065, 0.0116304, 0.0114508" \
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
            "0.21809, 0.340228, 0.408549, 0.515232, 0.693539, 0.99107, 1.48668", \
            "0.226366, 0.348466, 0.416621, 0.523271, 0.701528, 0.998872, 1.49454", \
            "0.240904, 0.362862, 0.430826, 0.537449, 0.715703, 1.01302, 1.50876", \
            "0.260296, 0.382048, 0.449753, 0.556331, 0.73471, 1.0322, 1.5278", \
            "0.287294, 0.408746, 0.476152, 0.582709, 0.761076, 1.05863, 1.55432", \
            "0.329387, 0.450412, 0.5176, 0.624114, 0.802589, 1.10035, 1.59604", \
            "0.392496, 0.512847, 0.579982, 0.686503, 0.865065, 1.16288, 1.65867" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0496328, 0.172988, 0.256917, 0.401048, 0.649152, 1.06842, 1.76636", \
            "0.049788, 0.17262, 0.256531, 0.401003, 0.649576, 1.06856, 1.7663", \
            "0.0498418, 0.172114, 0.255987, 0.400761, 0.649255, 1.06867, 1.76585", \
            "0.0499156, 0.171548, 0.255486, 0.400354, 0.649283, 1.06818, 1.76642", \
            "0.0499029, 0.171136, 0.254907, 0.39985, 0.6492, 1.06833, 1.76644", \
            "0.0498718, 0.170699, 0.254442, 0.399629, 0.64907, 1.06814, 1.76662", \
            "0.0493234, 0.170504, 0.254338, 0.399564, 0.649088, 1.06826, 1.76664" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.39088, 0.518902, 0.580383, 0.674025, 0.825324, 1.07509, 1.48995", \
            "0.39871, 0.526857, 0.588387, 0.68209, 0.83347, 1.08321, 1.49786", \
            "0.413444, 0.541724, 0.603317, 0.697069, 0.848467, 1.09809, 1.51294", \
            "0.433425, 0.561765, 0.623435, 0.717217, 0.868596, 1.11847, 1.53311", \
            "0.460685, 0.589246, 0.650998, 0.744834, 0.896308, 1.14611, 1.56078", \
            "0.502742, 0.631421, 0.693287, 0.787192, 0.938665, 1.18854, 1.60322", \
            "0.56475, 0.693504, 0.755356, 0.849233, 1.00066, 1.25054, 1.66523" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0658049, 0.163368, 0.226955, 0.336507, 0.527262, 0.853291, 1.39947", \
            "0.0657694, 0.163584, 0.227186, 0.336658, 0.527689, 0.854073, 1.39996", \
            "0.0657149, 0.163785, 0.227293, 0.336847, 0.527729, 0.854002, 1.39991", \
            "0.065595, 0.164058, 0.227544, 0.3369, 0.527601, 0.854037, 1.39997", \
            "0.0655269, 0.164277, 0.227786, 0.337169, 0.527963, 0.854152, 1.39998", \
            "0.0653312, 0.164617, 0.228128, 0.337345, 0.528054, 0.853855, 1.39988", \
            "0.0654492, 0.164516, 0.22807, 0.337308, 0.527874, 0.853907, 1.39984" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0370566, 0.037652, 0.0377448, 0.0378604, 0.0379691, 0.0380795, 0.0380693", \
            "0.0368034, 0.0374034, 0.0375024, 0.0376141, 0.0377289, 0.0378336, 0.037817", \
            "0.0366911, 0.0372925, 0.0373913, 0.0375018, 0.0376113, 0.0377165, 0.0377007", \
            "0.036816, 0.0374036, 0.0375018, 0.0376081, 0.0377249, 0.0378355, 0.037817", \
            "0.0372425, 0.037803, 0.0378891, 0.0380024, 0.0381248, 0.0382366, 0.0382227", \
            "0.0381187, 0.038635, 0.0387261, 0.0388423, 0.0389723, 0.0390908, 0.0390883", \
            "0.0395422, 0.0400261, 0.0401165, 0.0402376, 0.0403791, 0.04051, 0.0405213" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0361745, 0.0364472, 0.0364624, 0.0364811, 0.036507, 0.0365366, 0.0365632", \
            "0.0359347, 0.0362066, 0.0362249, 0.0362426, 0.0362706, 0.0362991, 0.0363274", \
            "0.0359113, 0.0361823, 0.0361991, 0.0362158, 0.0362421, 0.0362735, 0.0363034", \
            "0.0361585, 0.0364264, 0.0364456, 0.0364583, 0.0364874, 0.0365208, 0.0365519", \
            "0.0367022, 0.03697, 0.0369845, 0.036999, 0.0370285, 0.0370591, 0.0370919", \
            "0.0376849, 0.0379554, 0.0379744, 0.037989, 0.0380123, 0.038045, 0.0380768", \
            "0.0392232, 0.039502, 0.0395239, 0.0395369, 0.0395574, 0.0395869, 0.039619" \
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
