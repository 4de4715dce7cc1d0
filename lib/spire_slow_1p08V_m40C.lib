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
    cell_leakage_power : 0.0169611;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 0.0123427;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 0.0130267;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 0.0123631;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 0.0130072;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 0.020898;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 0.021576;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 0.0209185;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 0.0215563;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00886701;
      rise_capacitance : 0.00886207;
      fall_capacitance : 0.00887196;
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
            "0.388551, 0.39707, 0.469271" \
          );
        }
      }
      internal_power () {
        when : "(D&Q)|(!D&!Q)";
        rise_power (clock_energy_7) {
          values ( \
            "0.0158235, 0.0157585, 0.0156803, 0.0156093, 0.0155414, 0.0154828, 0.0154442" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.00613321, 0.00608479, 0.00601902, 0.00595014, 0.00587475, 0.00578488, 0.00571283" \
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
            "0.00613321, 0.00608479, 0.00601902, 0.00595014, 0.00587475, 0.00578488, 0.00571283" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00386823;
      rise_capacitance : 0.00386809;
      fall_capacitance : 0.00386837;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.08125, 0.025, -0.0875", \
            "0.2, 0.15, 0.03125", \
            "0.49375, 0.425, 0.30625" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.13125, 0.06875, -0.03125", \
            "0.24375, 0.1875, 0.08125", \
            "0.4625, 0.40625, 0.3125" \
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
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00720615, 0.0066769, 0.006482" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0120644, 0.0116302, 0.0114517" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00593315, 0.00546033, 0.00530803" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0109068, 0.0104538, 0.0103064" \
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
            "0.218203, 0.340389, 0.408699, 0.515408, 0.693676, 0.991212, 1.48778", \
            "0.22648, 0.348598, 0.416762, 0.523417, 0.701665, 0.999174, 1.49502", \
            "0.241003, 0.362992, 0.430938, 0.537568, 0.715893, 1.01333, 1.50972", \
            "0.260394, 0.382146, 0.449867, 0.556449, 0.734813, 1.03209, 1.52898", \
            "0.287374, 0.408816, 0.476243, 0.582798, 0.761198, 1.05874, 1.55532", \
            "0.329446, 0.45047, 0.51768, 0.624173, 0.802686, 1.10042, 1.59676", \
            "0.392514, 0.512864, 0.580023, 0.686547, 0.865087, 1.1629, 1.65929" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.049639, 0.173066, 0.256959, 0.401511, 0.649064, 1.06897, 1.76848", \
            "0.0497288, 0.172656, 0.256536, 0.401064, 0.649556, 1.0688, 1.76855", \
            "0.049829, 0.172125, 0.255998, 0.400856, 0.648894, 1.06911, 1.76819", \
            "0.0499209, 0.171601, 0.255477, 0.400318, 0.648818, 1.06882, 1.76778", \
            "0.0499025, 0.171166, 0.25488, 0.400117, 0.649147, 1.0691, 1.76819", \
            "0.0498242, 0.170761, 0.254456, 0.399609, 0.648718, 1.06887, 1.7685", \
            "0.0493515, 0.170491, 0.254358, 0.399631, 0.649077, 1.06862, 1.76858" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.390614, 0.518666, 0.580146, 0.673843, 0.825111, 1.07494, 1.49041", \
            "0.398475, 0.526623, 0.588162, 0.681867, 0.833252, 1.08281, 1.49788", \
            "0.413214, 0.5415, 0.603098, 0.696859, 0.848184, 1.09818, 1.51337", \
            "0.433189, 0.56155, 0.623219, 0.717009, 0.868443, 1.11817, 1.53377", \
            "0.460504, 0.589035, 0.650798, 0.744659, 0.896051, 1.14602, 1.56137", \
            "0.50248, 0.631207, 0.693082, 0.786988, 0.938379, 1.18839, 1.60348", \
            "0.564532, 0.693294, 0.755157, 0.849043, 1.00049, 1.25044, 1.66559" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0658349, 0.1634, 0.226994, 0.336356, 0.527316, 0.854138, 1.40164", \
            "0.065718, 0.163601, 0.227168, 0.33668, 0.5277, 0.854022, 1.40213", \
            "0.0657061, 0.1638, 0.227325, 0.336863, 0.527484, 0.854178, 1.40261", \
            "0.0656013, 0.163951, 0.227563, 0.336926, 0.52768, 0.853716, 1.40246", \
            "0.0654275, 0.164324, 0.227812, 0.337067, 0.527685, 0.854189, 1.40263", \
            "0.0654171, 0.164594, 0.228184, 0.33737, 0.527772, 0.853972, 1.4022", \
            "0.0654364, 0.164528, 0.228087, 0.337291, 0.528043, 0.8535, 1.40251" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0370434, 0.0376331, 0.0377324, 0.0378476, 0.0379564, 0.0380984, 0.0382036", \
            "0.0367919, 0.0373902, 0.0374883, 0.0376012, 0.0377158, 0.0378496, 0.0379644", \
            "0.0366775, 0.03728, 0.037375, 0.0374871, 0.0375935, 0.0377368, 0.0378423", \
            "0.0368011, 0.0373873, 0.0374837, 0.0375931, 0.0377104, 0.0378499, 0.0379573", \
            "0.0372251, 0.0377833, 0.0378726, 0.0379852, 0.038103, 0.0382554, 0.0383653", \
            "0.0381007, 0.0386181, 0.0387097, 0.0388245, 0.0389491, 0.0390927, 0.0392232", \
            "0.0395232, 0.0400088, 0.0401002, 0.0402212, 0.0403617, 0.0405157, 0.0406722" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0361311, 0.0363995, 0.0364195, 0.0364392, 0.0364639, 0.0364932, 0.0365217", \
            "0.0358946, 0.0361641, 0.0361821, 0.0361999, 0.0362286, 0.0362568, 0.036286", \
            "0.0358703, 0.036141, 0.0361555, 0.0361735, 0.0361999, 0.0362309, 0.0362612", \
            "0.0361175, 0.0363844, 0.0364016, 0.0364165, 0.0364464, 0.0364777, 0.0365102", \
            "0.0366601, 0.0369267, 0.0369429, 0.0369572, 0.0369839, 0.0370202, 0.0370514", \
            "0.0376437, 0.0379152, 0.0379339, 0.0379478, 0.0379716, 0.0380025, 0.0380356", \
            "0.0391828, 0.0394626, 0.039486, 0.0394979, 0.0395182, 0.0395498, 0.0395788" \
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
