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
    cell_leakage_power : 0.388045;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 0.384369;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 0.377799;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 0.418833;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 0.343334;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 0.398046;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 0.391968;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 0.433002;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 0.357012;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00659277;
      rise_capacitance : 0.00658542;
      fall_capacitance : 0.00660013;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.206641, 0.310059, 0.46875" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.313727, 0.325879, 0.390755" \
          );
        }
      }
      internal_power () {
        rise_power (clock_energy_7) {
          values ( \
            "0.0175625, 0.0174694, 0.0173727, 0.0172999, 0.017264, 0.017262, 0.0172868" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.0172718, 0.0172063, 0.0171369, 0.0170812, 0.0170729, 0.0173224, 0.0179893" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00399955;
      rise_capacitance : 0.00399942;
      fall_capacitance : 0.00399968;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.03125, 0, -0.05625", \
            "0.125, 0.0875, 0.0375", \
            "0.38125, 0.3, 0.23125" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.0375, -0.00625, -0.08125", \
            "0.11875, 0.08125, 0.01875", \
            "0.21875, 0.18125, 0.13125" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.283984, 0.334766, 0.410937", \
            "0.207813, 0.258594, 0.334766", \
            "0.217969, 0.253516, 0.309375" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.26875, 0.319531, 0.400781", \
            "0.243359, 0.289062, 0.375391", \
            "0.355078, 0.390625, 0.466797" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00566849, 0.00552654, 0.00737587" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0117421, 0.0117102, 0.0135634" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00470661, 0.00463262, 0.00652909" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0108939, 0.0109149, 0.0128649" \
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
            "0.172331, 0.267658, 0.316346, 0.390546, 0.5103, 0.709215, 1.03954", \
            "0.1791, 0.274489, 0.323198, 0.397417, 0.517149, 0.716026, 1.04636", \
            "0.19, 0.285509, 0.334207, 0.408444, 0.528196, 0.727039, 1.05737", \
            "0.204487, 0.300041, 0.348752, 0.423027, 0.542779, 0.741601, 1.07194", \
            "0.225032, 0.320408, 0.3691, 0.443391, 0.563166, 0.761979, 1.09234", \
            "0.257587, 0.352503, 0.401115, 0.475361, 0.595159, 0.79407, 1.12444", \
            "0.3027, 0.399021, 0.447527, 0.521625, 0.641389, 0.840394, 1.17077" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.046247, 0.130058, 0.186413, 0.282381, 0.449788, 0.734511, 1.21363", \
            "0.0463598, 0.130132, 0.186494, 0.282405, 0.449879, 0.734661, 1.21348", \
            "0.0464336, 0.1302, 0.186543, 0.282438, 0.449831, 0.734556, 1.21428", \
            "0.0464599, 0.130273, 0.186642, 0.282489, 0.44987, 0.734575, 1.21383", \
            "0.046304, 0.130326, 0.186657, 0.282534, 0.449865, 0.734568, 1.21421", \
            "0.0464143, 0.130155, 0.186697, 0.282528, 0.449856, 0.734381, 1.21336", \
            "0.0503196, 0.130992, 0.186852, 0.282537, 0.449954, 0.734719, 1.2143" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.408881, 0.556846, 0.618742, 0.701217, 0.81753, 0.990029, 1.26055", \
            "0.415704, 0.563556, 0.625528, 0.70805, 0.824413, 0.996924, 1.26747", \
            "0.42673, 0.574449, 0.636545, 0.719151, 0.835566, 1.00813, 1.27865", \
            "0.44145, 0.58902, 0.651207, 0.7339, 0.850374, 1.02293, 1.29351", \
            "0.461924, 0.609422, 0.671664, 0.754388, 0.870918, 1.0435, 1.31409", \
            "0.493324, 0.640848, 0.703054, 0.785737, 0.902222, 1.0748, 1.34537", \
            "0.537816, 0.685817, 0.747761, 0.830245, 0.946528, 1.11902, 1.38954" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0937792, 0.188191, 0.232394, 0.299953, 0.412903, 0.608155, 0.948121", \
            "0.0936135, 0.188346, 0.232512, 0.300032, 0.413139, 0.607907, 0.9482", \
            "0.0934121, 0.188304, 0.23265, 0.300392, 0.413327, 0.608134, 0.947481", \
            "0.0931937, 0.188286, 0.232925, 0.300696, 0.413407, 0.607859, 0.947981", \
            "0.0930171, 0.188393, 0.232981, 0.300828, 0.413576, 0.607954, 0.947449", \
            "0.0932199, 0.188341, 0.232917, 0.300712, 0.413423, 0.608458, 0.948233", \
            "0.0938417, 0.188313, 0.232334, 0.300005, 0.413028, 0.607965, 0.947723" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.02712, 0.0273476, 0.02752, 0.027601, 0.0277181, 0.0277922, 0.0278869", \
            "0.0270993, 0.0273304, 0.0275071, 0.0275885, 0.0276998, 0.027777, 0.0278663", \
            "0.0272194, 0.027452, 0.027628, 0.0277053, 0.0278196, 0.027895, 0.027988", \
            "0.0275043, 0.027725, 0.027897, 0.0279771, 0.0280923, 0.0281599, 0.0282638", \
            "0.0280253, 0.0282149, 0.0283858, 0.0284649, 0.0285831, 0.0286598, 0.0287618", \
            "0.0289754, 0.0291131, 0.0292629, 0.0293363, 0.0294624, 0.0295428, 0.0296639", \
            "0.0304318, 0.0305141, 0.0306366, 0.0306904, 0.03082, 0.0309287, 0.0310436" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0270863, 0.0262466, 0.0261921, 0.0261534, 0.0261208, 0.0260976, 0.0260871", \
            "0.0270571, 0.0262172, 0.0261644, 0.026125, 0.0260928, 0.0260714, 0.0260601", \
            "0.0271633, 0.0263234, 0.0262766, 0.0262349, 0.0262026, 0.0261814, 0.0261713", \
            "0.0274484, 0.026608, 0.0265676, 0.0265268, 0.0264942, 0.0264734, 0.0264658", \
            "0.0279703, 0.0271387, 0.0271073, 0.0270648, 0.0270307, 0.0270101, 0.0270017", \
            "0.0288432, 0.0280572, 0.0280226, 0.027983, 0.0279492, 0.0279268, 0.0279178", \
            "0.0301153, 0.0294807, 0.0294421, 0.0294038, 0.0293694, 0.0293452, 0.0293334" \
          );
        }
      }
    }
  }
  cell (spire_pl2_1) {
    area : 224.9856;
    cell_leakage_power : 0.777186;
    leakage_power () {
      when : "!CLK&!D0&!Q0&!D1&!Q1";
      value : 0.793941;
    }
    leakage_power () {
      when : "!CLK&!D0&Q0&!D1&Q1";
      value : 0.780661;
    }
    leakage_power () {
      when : "!CLK&D0&!Q0&D1&!Q1";
      value : 0.862731;
    }
    leakage_power () {
      when : "!CLK&D0&Q0&D1&Q1";
      value : 0.711872;
    }
    leakage_power () {
      when : "CLK&!D0&!Q0&!D1&!Q1";
      value : 0.77315;
    }
    leakage_power () {
      when : "CLK&!D0&Q0&!D1&Q1";
      value : 0.760992;
    }
    leakage_power () {
      when : "CLK&D0&!Q0&D1&!Q1";
      value : 0.843061;
    }
    leakage_power () {
      when : "CLK&D0&Q0&D1&Q1";
      value : 0.691082;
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
      capacitance : 0.0140201;
      rise_capacitance : 0.0140047;
      fall_capacitance : 0.0140355;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.19474, 0.305664, 0.46875" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.343656, 0.341699, 0.469271" \
          );
        }
      }
      internal_power () {
        rise_power (clock_energy_7) {
          values ( \
            "0.0307141, 0.0306292, 0.0305388, 0.0304587, 0.0303823, 0.0303234, 0.0302483" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.0279744, 0.0279311, 0.0278801, 0.0278359, 0.0278032, 0.0278853, 0.0288475" \
          );
        }
      }
    }
    pin (D0) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00400035;
      rise_capacitance : 0.00400024;
      fall_capacitance : 0.00400046;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.03125, -0.00625, -0.05625", \
            "0.125, 0.0875, 0.0375", \
            "0.4, 0.30625, 0.23125" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.04375, 0, -0.08125", \
            "0.11875, 0.08125, 0.0125", \
            "0.225, 0.1875, 0.1375" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.283984, 0.339844, 0.43125", \
            "0.207813, 0.263672, 0.35", \
            "0.217969, 0.253516, 0.314453" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.263672, 0.319531, 0.410937", \
            "0.233203, 0.283984, 0.375391", \
            "0.334766, 0.375391, 0.451562" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00566064, 0.00552372, 0.00737431" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0117218, 0.0116938, 0.0135472" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00470675, 0.00463894, 0.00653599" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0108677, 0.0108942, 0.0128455" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00395033;
      rise_capacitance : 0.00395021;
      fall_capacitance : 0.00395045;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.0375, 0, -0.05", \
            "0.13125, 0.0875, 0.04375", \
            "0.40625, 0.30625, 0.23125" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.04375, 0, -0.08125", \
            "0.11875, 0.08125, 0.0125", \
            "0.225, 0.1875, 0.1375" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.283984, 0.339844, 0.43125", \
            "0.207813, 0.263672, 0.35", \
            "0.217969, 0.253516, 0.314453" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.263672, 0.319531, 0.410937", \
            "0.233203, 0.283984, 0.375391", \
            "0.334766, 0.375391, 0.451562" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00566064, 0.00552372, 0.00737431" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0117218, 0.0116938, 0.0135472" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00470675, 0.00463894, 0.00653599" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.0108677, 0.0108942, 0.0128455" \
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
            "0.154584, 0.248237, 0.296495, 0.370439, 0.489932, 0.688531, 1.01884", \
            "0.162691, 0.256363, 0.304611, 0.378575, 0.498076, 0.696657, 1.02696", \
            "0.175486, 0.269087, 0.317357, 0.391334, 0.510865, 0.709416, 1.03971", \
            "0.192018, 0.285479, 0.333735, 0.407735, 0.527309, 0.725873, 1.05616", \
            "0.214881, 0.307982, 0.35622, 0.430252, 0.549851, 0.748436, 1.07875", \
            "0.249993, 0.342591, 0.390776, 0.464768, 0.584393, 0.78299, 1.11338", \
            "0.29643, 0.391111, 0.439252, 0.513171, 0.632752, 0.8314, 1.16182" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0438619, 0.128311, 0.185148, 0.281379, 0.449219, 0.733935, 1.21397", \
            "0.0438939, 0.128249, 0.18514, 0.281412, 0.44913, 0.734003, 1.21401", \
            "0.0438252, 0.128372, 0.185145, 0.281453, 0.449049, 0.733999, 1.21425", \
            "0.0437422, 0.128344, 0.185251, 0.281493, 0.449128, 0.733796, 1.21416", \
            "0.0434475, 0.12844, 0.185302, 0.281523, 0.449051, 0.733683, 1.2141", \
            "0.0441062, 0.128498, 0.185293, 0.281507, 0.449028, 0.733838, 1.21371", \
            "0.0487292, 0.129815, 0.18575, 0.281637, 0.449063, 0.733977, 1.21418" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.382594, 0.529342, 0.592186, 0.675387, 0.792269, 0.965033, 1.23564", \
            "0.390708, 0.537367, 0.600263, 0.683472, 0.800385, 0.973181, 1.2438", \
            "0.403411, 0.549826, 0.612795, 0.696071, 0.813069, 0.985904, 1.25657", \
            "0.419688, 0.565872, 0.628939, 0.712368, 0.829387, 1.00225, 1.27293", \
            "0.441934, 0.587863, 0.651009, 0.734478, 0.851601, 1.0245, 1.29517", \
            "0.475339, 0.621158, 0.684334, 0.767844, 0.884982, 1.0579, 1.32858", \
            "0.522181, 0.668341, 0.731441, 0.814835, 0.931896, 1.10475, 1.37539" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0915416, 0.188602, 0.234123, 0.30234, 0.414555, 0.608615, 0.94779", \
            "0.0914524, 0.188566, 0.234073, 0.302455, 0.414446, 0.608406, 0.947814", \
            "0.0912991, 0.188541, 0.234269, 0.302752, 0.414475, 0.60863, 0.948211", \
            "0.0910946, 0.188434, 0.234351, 0.302938, 0.41489, 0.608927, 0.948344", \
            "0.0909876, 0.188383, 0.23438, 0.303197, 0.414971, 0.609227, 0.948435", \
            "0.0909165, 0.188376, 0.234422, 0.303233, 0.414981, 0.608958, 0.948093", \
            "0.0910927, 0.188477, 0.234305, 0.303076, 0.414877, 0.608741, 0.948468" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0262694, 0.0264781, 0.026616, 0.0266572, 0.0267365, 0.026777, 0.0268351", \
            "0.0262913, 0.0264967, 0.0266358, 0.0266799, 0.0267568, 0.026796, 0.0268569", \
            "0.0264668, 0.0266597, 0.0268017, 0.0268473, 0.0269259, 0.0269701, 0.0270298", \
            "0.0268144, 0.0269864, 0.0271282, 0.0271763, 0.0272615, 0.0273117, 0.0273727", \
            "0.0274168, 0.027551, 0.0276913, 0.0277442, 0.0278327, 0.0278905, 0.0279572", \
            "0.0284528, 0.0285228, 0.0286512, 0.0286981, 0.028791, 0.0288589, 0.0289305", \
            "0.0299751, 0.0300001, 0.0301007, 0.0301336, 0.0302283, 0.0303005, 0.0303838" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0262974, 0.0254629, 0.0254243, 0.0254177, 0.0254288, 0.0254473, 0.02547", \
            "0.0263137, 0.0254802, 0.0254437, 0.0254375, 0.0254478, 0.0254674, 0.0254896", \
            "0.0264779, 0.0256439, 0.0256145, 0.0256067, 0.0256174, 0.0256379, 0.02566", \
            "0.0268258, 0.0259922, 0.0259722, 0.0259655, 0.0259754, 0.0259965, 0.0260204", \
            "0.0274012, 0.0265774, 0.0265639, 0.026558, 0.0265673, 0.0265877, 0.0266111", \
            "0.0283137, 0.0275395, 0.0275225, 0.0275156, 0.027524, 0.0275481, 0.0275701", \
            "0.0296228, 0.0290164, 0.0289917, 0.028983, 0.0289918, 0.0290102, 0.0290346" \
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
            "0.151465, 0.245814, 0.294005, 0.367869, 0.487318, 0.685769, 1.01602", \
            "0.159566, 0.253935, 0.30213, 0.37599, 0.495464, 0.693892, 1.02416", \
            "0.172314, 0.266687, 0.314895, 0.388783, 0.508273, 0.706677, 1.03694", \
            "0.188775, 0.283106, 0.331304, 0.405221, 0.524748, 0.723168, 1.05342", \
            "0.211586, 0.305674, 0.353858, 0.427796, 0.547339, 0.745765, 1.07604", \
            "0.2467, 0.34038, 0.388516, 0.462395, 0.581952, 0.780381, 1.1107", \
            "0.293083, 0.388992, 0.437093, 0.510895, 0.630393, 0.828854, 1.15918" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0434501, 0.127733, 0.184395, 0.280554, 0.448083, 0.732688, 1.21271", \
            "0.0435249, 0.127808, 0.184506, 0.28057, 0.447942, 0.732784, 1.21276", \
            "0.0435257, 0.127883, 0.18453, 0.28061, 0.448003, 0.73279, 1.21302", \
            "0.0434531, 0.127927, 0.184491, 0.280654, 0.44793, 0.732532, 1.21292", \
            "0.0431553, 0.12784, 0.184551, 0.280701, 0.448001, 0.732636, 1.21284", \
            "0.0438014, 0.127949, 0.184585, 0.28066, 0.447992, 0.732597, 1.21244", \
            "0.0484111, 0.129309, 0.185066, 0.280772, 0.448018, 0.732764, 1.21292" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.377148, 0.525537, 0.588845, 0.672371, 0.789453, 0.962345, 1.23306", \
            "0.385293, 0.533575, 0.59692, 0.680473, 0.797583, 0.970503, 1.24121", \
            "0.398013, 0.546066, 0.609497, 0.693097, 0.810297, 0.983256, 1.25401", \
            "0.41441, 0.562158, 0.625694, 0.709412, 0.826662, 0.999657, 1.27041", \
            "0.436676, 0.584184, 0.647795, 0.731588, 0.848904, 1.02194, 1.29268", \
            "0.470053, 0.617476, 0.681096, 0.764939, 0.882274, 1.05534, 1.32613", \
            "0.516846, 0.664612, 0.728149, 0.811858, 0.929143, 1.10215, 1.37292" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.089564, 0.187401, 0.233047, 0.301302, 0.413545, 0.607887, 0.947157", \
            "0.0895167, 0.187383, 0.233076, 0.301422, 0.413351, 0.607706, 0.947185", \
            "0.0893367, 0.187241, 0.233087, 0.301787, 0.41366, 0.607688, 0.947591", \
            "0.089096, 0.187261, 0.233246, 0.302063, 0.413805, 0.608164, 0.947706", \
            "0.0889325, 0.187165, 0.233292, 0.302108, 0.414014, 0.608478, 0.947785", \
            "0.0889046, 0.187128, 0.233324, 0.302193, 0.414149, 0.608206, 0.947446", \
            "0.0891097, 0.187248, 0.23327, 0.302144, 0.414056, 0.608018, 0.947805" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0262694, 0.0264781, 0.026616, 0.0266572, 0.0267365, 0.026777, 0.0268351", \
            "0.0262913, 0.0264967, 0.0266358, 0.0266799, 0.0267568, 0.026796, 0.0268569", \
            "0.0264668, 0.0266597, 0.0268017, 0.0268473, 0.0269259, 0.0269701, 0.0270298", \
            "0.0268144, 0.0269864, 0.0271282, 0.0271763, 0.0272615, 0.0273117, 0.0273727", \
            "0.0274168, 0.027551, 0.0276913, 0.0277442, 0.0278327, 0.0278905, 0.0279572", \
            "0.0284528, 0.0285228, 0.0286512, 0.0286981, 0.028791, 0.0288589, 0.0289305", \
            "0.0299751, 0.0300001, 0.0301007, 0.0301336, 0.0302283, 0.0303005, 0.0303838" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0262974, 0.0254629, 0.0254243, 0.0254177, 0.0254288, 0.0254473, 0.02547", \
            "0.0263137, 0.0254802, 0.0254437, 0.0254375, 0.0254478, 0.0254674, 0.0254896", \
            "0.0264779, 0.0256439, 0.0256145, 0.0256067, 0.0256174, 0.0256379, 0.02566", \
            "0.0268258, 0.0259922, 0.0259722, 0.0259655, 0.0259754, 0.0259965, 0.0260204", \
            "0.0274012, 0.0265774, 0.0265639, 0.026558, 0.0265673, 0.0265877, 0.0266111", \
            "0.0283137, 0.0275395, 0.0275225, 0.0275156, 0.027524, 0.0275481, 0.0275701", \
            "0.0296228, 0.0290164, 0.0289917, 0.028983, 0.0289918, 0.0290102, 0.0290346" \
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
            "0.131271, 0.25293, 0.432292" \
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
            "0.127305, 0.248535, 0.432292" \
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
