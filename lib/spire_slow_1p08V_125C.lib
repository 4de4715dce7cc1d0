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
      value : 1.58531;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 1.71859;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 2.06164;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 1.24227;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 1.83609;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 1.97024;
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
      capacitance : 0.00883497;
      rise_capacitance : 0.00882851;
      fall_capacitance : 0.00884144;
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
            "0.381068, 0.38125, 0.416927" \
          );
        }
      }
      internal_power () {
        when : "(D&Q)|(!D&!Q)";
        rise_power (clock_energy_7) {
          values ( \
            "0.0156179, 0.0155467, 0.0154676, 0.0153924, 0.0153384, 0.0153064, 0.0153136" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.00652321, 0.00646956, 0.00640205, 0.00633379, 0.00626471, 0.00620445, 0.00619459" \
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
            "0.00652321, 0.00646956, 0.00640205, 0.00633379, 0.00626471, 0.00620445, 0.00619459" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00385487;
      rise_capacitance : 0.00385476;
      fall_capacitance : 0.00385498;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.0875, 0.04375, -0.0375", \
            "0.1875, 0.15, 0.0625", \
            "0.46875, 0.40625, 0.30625" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.14375, 0.1, 0.01875", \
            "0.24375, 0.19375, 0.11875", \
            "0.40625, 0.3625, 0.29375" \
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
            "0.223047, 0.263672, 0.365234", \
            "0.43125, 0.461719, 0.553125" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00751524, 0.00709328, 0.00757388" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0123808, 0.0120341, 0.0124428" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.0059912, 0.00562972, 0.00616476" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0109221, 0.010584, 0.0110968" \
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
            "0.196244, 0.325418, 0.394067, 0.504684, 0.69083, 1.00169, 1.52047", \
            "0.203022, 0.332266, 0.400931, 0.511498, 0.6976, 1.00836, 1.52672", \
            "0.215039, 0.344296, 0.412937, 0.523466, 0.709538, 1.02024, 1.53859", \
            "0.23163, 0.360739, 0.429394, 0.539909, 0.725978, 1.03667, 1.55486", \
            "0.255394, 0.38421, 0.452862, 0.563372, 0.749447, 1.06018, 1.5784", \
            "0.293429, 0.421511, 0.490133, 0.600716, 0.786875, 1.09769, 1.61589", \
            "0.34939, 0.476736, 0.545292, 0.655972, 0.842291, 1.15318, 1.67131" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0564574, 0.178374, 0.266311, 0.420945, 0.686964, 1.13453, 1.87722", \
            "0.056451, 0.178458, 0.266313, 0.421083, 0.687498, 1.13463, 1.87843", \
            "0.0563844, 0.178467, 0.266308, 0.420759, 0.687053, 1.13453, 1.87844", \
            "0.0562055, 0.178497, 0.266316, 0.420903, 0.687165, 1.13441, 1.87842", \
            "0.0558838, 0.178542, 0.266339, 0.420844, 0.687269, 1.13442, 1.87841", \
            "0.0554262, 0.178564, 0.266291, 0.42082, 0.687263, 1.13451, 1.87796", \
            "0.0569823, 0.178386, 0.266153, 0.420974, 0.687473, 1.13456, 1.8783" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.343746, 0.482015, 0.550252, 0.652356, 0.814524, 1.08026, 1.52184", \
            "0.350404, 0.488571, 0.556857, 0.659036, 0.821213, 1.08675, 1.52821", \
            "0.362941, 0.500916, 0.569263, 0.671519, 0.833725, 1.09935, 1.54073", \
            "0.38002, 0.517906, 0.58629, 0.688641, 0.85085, 1.11658, 1.55781", \
            "0.403831, 0.541654, 0.610065, 0.712502, 0.874841, 1.14049, 1.58174", \
            "0.440866, 0.578683, 0.647114, 0.749523, 0.91186, 1.17745, 1.61862", \
            "0.494751, 0.632988, 0.701306, 0.803491, 0.96568, 1.23123, 1.67233" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0715635, 0.181228, 0.251056, 0.368794, 0.57221, 0.921729, 1.51119", \
            "0.0714738, 0.181277, 0.251039, 0.368853, 0.572425, 0.922078, 1.51217", \
            "0.0713195, 0.181304, 0.251266, 0.368726, 0.572276, 0.922191, 1.51227", \
            "0.0712435, 0.18131, 0.251456, 0.369351, 0.572462, 0.922275, 1.51242", \
            "0.0710073, 0.181351, 0.251567, 0.369525, 0.572425, 0.922315, 1.51246", \
            "0.0711338, 0.181356, 0.251602, 0.369361, 0.572436, 0.92222, 1.51268", \
            "0.0713862, 0.181218, 0.251129, 0.368961, 0.572144, 0.922177, 1.51277" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0368232, 0.0373889, 0.0375078, 0.0375943, 0.0377042, 0.0378218, 0.0379326", \
            "0.0366533, 0.0372166, 0.0373355, 0.0374242, 0.0375315, 0.0376529, 0.0377497", \
            "0.0366661, 0.0372179, 0.0373355, 0.0374265, 0.0375292, 0.0376535, 0.0377523", \
            "0.0369689, 0.0374955, 0.0376147, 0.0377014, 0.0378156, 0.0379435, 0.0380436", \
            "0.0376427, 0.0381363, 0.0382507, 0.0383435, 0.0384643, 0.0385975, 0.0387047", \
            "0.0389019, 0.0393406, 0.0394577, 0.0395624, 0.0396909, 0.0398344, 0.0399603", \
            "0.0408899, 0.0412716, 0.0413867, 0.0414979, 0.0416408, 0.0417973, 0.0419374" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0364747, 0.0366046, 0.0366369, 0.0366696, 0.0367089, 0.0367505, 0.036793", \
            "0.0363259, 0.0364522, 0.036484, 0.0365188, 0.0365573, 0.0366007, 0.0366425", \
            "0.0364311, 0.0365529, 0.0365838, 0.0366202, 0.0366589, 0.0367026, 0.0367459", \
            "0.0368529, 0.0369708, 0.0370025, 0.0370355, 0.0370777, 0.0371226, 0.0371665", \
            "0.0376378, 0.0377587, 0.0377847, 0.0378184, 0.0378595, 0.0379037, 0.037948", \
            "0.0389895, 0.0391072, 0.03914, 0.0391723, 0.0392095, 0.0392541, 0.0392992", \
            "0.0410383, 0.04117, 0.0412078, 0.0412374, 0.0412725, 0.0413119, 0.0413571" \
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
