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
        when : "(D&Q)|(!D&!Q)";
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
      internal_power () {
        when : "(D&!Q)|(!D&Q)";
        rise_power (scalar) {
          values ("0");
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
            "0.0411121, 0.0424342, 0.0426052, 0.0426891, 0.0428069, 0.0428831, 0.0429987", \
            "0.0410436, 0.0423305, 0.0425018, 0.0425859, 0.0426987, 0.0427748, 0.04288", \
            "0.0411443, 0.0423663, 0.042534, 0.0426176, 0.0427347, 0.0428029, 0.042912", \
            "0.0414643, 0.0425913, 0.0427499, 0.0428331, 0.0429519, 0.0430322, 0.0431341", \
            "0.0421009, 0.0430775, 0.0432297, 0.0433091, 0.0434312, 0.0435141, 0.043632", \
            "0.0432659, 0.043993, 0.0441291, 0.0442022, 0.044336, 0.0444322, 0.0445589", \
            "0.0450411, 0.0454394, 0.045539, 0.0456043, 0.0457393, 0.0458557, 0.0460026" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0401066, 0.0413683, 0.0413423, 0.0412979, 0.0412613, 0.0412336, 0.0412208", \
            "0.0400705, 0.0412546, 0.0412262, 0.0411804, 0.0411445, 0.0411183, 0.0411053", \
            "0.0402263, 0.0412834, 0.0412512, 0.0412038, 0.0411672, 0.041143, 0.0411305", \
            "0.0406286, 0.0415264, 0.0414895, 0.041444, 0.0414061, 0.0413831, 0.0413717", \
            "0.0413634, 0.0420549, 0.0420149, 0.041969, 0.0419315, 0.0419066, 0.041897", \
            "0.0426009, 0.042992, 0.0429512, 0.0429074, 0.0428702, 0.0428427, 0.0428316", \
            "0.0444391, 0.0444668, 0.0444216, 0.0443802, 0.0443418, 0.0443113, 0.0442967" \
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
