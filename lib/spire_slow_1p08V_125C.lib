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
    area : 135.4752;
    cell_leakage_power : 1.62748;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 1.65094;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 1.54523;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 1.88831;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 1.30788;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 1.70911;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 1.60464;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 1.94771;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 1.36604;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00646751;
      rise_capacitance : 0.00645714;
      fall_capacitance : 0.00647787;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.345479, 0.450684, 0.630208" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.523234, 0.523633, 0.573958" \
          );
        }
      }
      internal_power () {
        rise_power (clock_energy_7) {
          values ( \
            "0.0137612, 0.01367, 0.0135393, 0.0133726, 0.0131244, 0.0126247, 0.0113502" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.0147114, 0.0146814, 0.01464, 0.014606, 0.0145827, 0.014594, 0.0148011" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.0038819;
      rise_capacitance : 0.00388176;
      fall_capacitance : 0.00388204;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.05, 0.00625, -0.05625", \
            "0.15, 0.1125, 0.04375", \
            "0.36875, 0.325, 0.25625" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.05625, 0.0125, -0.075", \
            "0.15, 0.1125, 0.03125", \
            "0.2875, 0.25, 0.1875" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.466797, 0.522656, 0.619141", \
            "0.375391, 0.426172, 0.522656", \
            "0.324609, 0.365234, 0.441406" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.451562, 0.502344, 0.598828", \
            "0.400781, 0.451562, 0.542969", \
            "0.487109, 0.527734, 0.608984" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00476514, 0.00438474, 0.00496525" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00955721, 0.00923572, 0.00977" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00455524, 0.0042236, 0.00483427" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00943977, 0.00913303, 0.00972243" \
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
            "0.297564, 0.450095, 0.52719, 0.644421, 0.832544, 1.1441, 1.66153", \
            "0.304526, 0.457149, 0.534255, 0.651519, 0.839621, 1.15113, 1.66856", \
            "0.315633, 0.468423, 0.545569, 0.662823, 0.850923, 1.16239, 1.67981", \
            "0.329883, 0.482849, 0.560007, 0.677317, 0.86539, 1.1768, 1.69417", \
            "0.34945, 0.502543, 0.579712, 0.697061, 0.885124, 1.19644, 1.71384", \
            "0.380353, 0.533435, 0.610589, 0.727962, 0.916076, 1.22738, 1.74477", \
            "0.427829, 0.580453, 0.657566, 0.774925, 0.963081, 1.2744, 1.79192" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0772262, 0.205665, 0.292912, 0.440568, 0.69813, 1.13696, 1.87895", \
            "0.0772641, 0.20573, 0.292947, 0.44059, 0.698009, 1.13671, 1.87912", \
            "0.0774125, 0.205694, 0.292976, 0.440634, 0.698104, 1.13676, 1.87912", \
            "0.0775093, 0.205833, 0.292947, 0.440651, 0.697929, 1.13634, 1.87903", \
            "0.0775407, 0.20591, 0.293073, 0.440736, 0.698012, 1.13676, 1.87888", \
            "0.0775029, 0.206103, 0.293469, 0.440881, 0.698121, 1.13625, 1.87877", \
            "0.0772025, 0.206469, 0.293694, 0.440909, 0.698131, 1.13623, 1.87845" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.68502, 0.92423, 1.02374, 1.15723, 1.34692, 1.63107, 2.08071", \
            "0.691994, 0.931088, 1.03062, 1.1642, 1.35392, 1.6381, 2.08777", \
            "0.70321, 0.94209, 1.04179, 1.17545, 1.36522, 1.64946, 2.09915", \
            "0.717603, 0.956336, 1.05622, 1.18991, 1.37981, 1.66408, 2.11381", \
            "0.737531, 0.976007, 1.07603, 1.20986, 1.39986, 1.68418, 2.13394", \
            "0.768987, 1.00715, 1.10733, 1.24135, 1.43145, 1.71583, 2.16558", \
            "0.81637, 1.05434, 1.15459, 1.28867, 1.47878, 1.76318, 2.21295" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.15362, 0.302733, 0.374199, 0.4852, 0.672444, 0.99752, 1.56323", \
            "0.153492, 0.302832, 0.374457, 0.485475, 0.672828, 0.997954, 1.56364", \
            "0.153219, 0.302858, 0.37472, 0.485761, 0.672822, 0.997402, 1.56395", \
            "0.152941, 0.303008, 0.37495, 0.486136, 0.673262, 0.998199, 1.56414", \
            "0.152581, 0.303068, 0.375406, 0.486583, 0.673157, 0.997633, 1.56412", \
            "0.152217, 0.303078, 0.375452, 0.486853, 0.673826, 0.998736, 1.56387", \
            "0.152022, 0.303156, 0.375901, 0.487025, 0.674039, 0.998725, 1.56501" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0217817, 0.0219856, 0.0223075, 0.022465, 0.0225581, 0.0225873, 0.0226783", \
            "0.021707, 0.0219152, 0.0222806, 0.0224351, 0.0225263, 0.0225633, 0.0226402", \
            "0.0216747, 0.0218838, 0.0223307, 0.0224831, 0.0225707, 0.0225997, 0.0226952", \
            "0.0217009, 0.0219092, 0.0224951, 0.0226382, 0.0227269, 0.0227619, 0.0228482", \
            "0.021801, 0.022161, 0.0228249, 0.0229638, 0.0230515, 0.0230829, 0.0231768", \
            "0.0220207, 0.0229927, 0.0235903, 0.0237154, 0.0238103, 0.0238499, 0.0239398", \
            "0.022336, 0.024924, 0.0254197, 0.0255366, 0.0256332, 0.0256843, 0.0257867" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0212289, 0.0206871, 0.0210428, 0.0213097, 0.0213256, 0.0213235, 0.0213264", \
            "0.0211127, 0.0205613, 0.0210117, 0.0212698, 0.0212849, 0.0212842, 0.0212857", \
            "0.021007, 0.0204328, 0.0210619, 0.0213055, 0.0213201, 0.0213197, 0.0213217", \
            "0.0209284, 0.0203192, 0.0212306, 0.0214561, 0.021468, 0.0214682, 0.0214712", \
            "0.0208626, 0.0205148, 0.0215927, 0.0217968, 0.0218084, 0.0218083, 0.0218126", \
            "0.0207354, 0.0214674, 0.0224255, 0.0226014, 0.022611, 0.0226095, 0.0226147", \
            "0.0201921, 0.023549, 0.0243433, 0.0244867, 0.0244939, 0.0244934, 0.0244971" \
          );
        }
      }
    }
  }
  cell (spire_pl2_1) {
    area : 224.9856;
    cell_leakage_power : 3.22548;
    leakage_power () {
      when : "!CLK&!D0&!Q0&!D1&!Q1";
      value : 3.39052;
    }
    leakage_power () {
      when : "!CLK&!D0&Q0&!D1&Q1";
      value : 3.17805;
    }
    leakage_power () {
      when : "!CLK&D0&!Q0&D1&!Q1";
      value : 3.86421;
    }
    leakage_power () {
      when : "!CLK&D0&Q0&D1&Q1";
      value : 2.70439;
    }
    leakage_power () {
      when : "CLK&!D0&!Q0&!D1&!Q1";
      value : 3.27113;
    }
    leakage_power () {
      when : "CLK&!D0&Q0&!D1&Q1";
      value : 3.0622;
    }
    leakage_power () {
      when : "CLK&D0&!Q0&D1&!Q1";
      value : 3.74835;
    }
    leakage_power () {
      when : "CLK&D0&Q0&D1&Q1";
      value : 2.58501;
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
      capacitance : 0.0138185;
      rise_capacitance : 0.0137991;
      fall_capacitance : 0.0138379;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.313744, 0.433105, 0.619792" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.545682, 0.539453, 0.626302" \
          );
        }
      }
      internal_power () {
        rise_power (clock_energy_7) {
          values ( \
            "0.0239538, 0.0238477, 0.0236865, 0.0234515, 0.0230783, 0.02226, 0.0200791" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.0235133, 0.0235002, 0.0234777, 0.0234601, 0.0234555, 0.0234921, 0.0236972" \
          );
        }
      }
    }
    pin (D0) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00388174;
      rise_capacitance : 0.00388164;
      fall_capacitance : 0.00388185;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.05, 0.0125, -0.05625", \
            "0.15625, 0.1125, 0.04375", \
            "0.39375, 0.3375, 0.25625" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.0625, 0.0125, -0.075", \
            "0.15625, 0.1125, 0.025", \
            "0.3, 0.25625, 0.1875" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.456641, 0.5125, 0.619141", \
            "0.360156, 0.416016, 0.522656", \
            "0.309375, 0.355078, 0.441406" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.43125, 0.487109, 0.588672", \
            "0.375391, 0.426172, 0.527734", \
            "0.451562, 0.497266, 0.588672" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00475886, 0.00438317, 0.00496358" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00953955, 0.00922257, 0.00975715" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.0044387, 0.00411152, 0.00472462" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00930104, 0.00899884, 0.00959045" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00383172;
      rise_capacitance : 0.00383161;
      fall_capacitance : 0.00383184;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.05625, 0.0125, -0.05", \
            "0.15625, 0.1125, 0.05", \
            "0.4, 0.34375, 0.2625" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.0625, 0.0125, -0.075", \
            "0.15625, 0.1125, 0.025", \
            "0.3, 0.25625, 0.1875" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.456641, 0.5125, 0.685156", \
            "0.360156, 0.416016, 0.522656", \
            "0.309375, 0.35, 0.436328" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.43125, 0.487109, 0.588672", \
            "0.375391, 0.426172, 0.527734", \
            "0.451562, 0.497266, 0.588672" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00475886, 0.00438317, 0.00496358" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00953955, 0.00922257, 0.00975715" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.0044387, 0.00411152, 0.00472462" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00930104, 0.00899884, 0.00959045" \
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
            "0.262133, 0.411582, 0.487958, 0.604652, 0.792149, 1.10337, 1.62077", \
            "0.270664, 0.420149, 0.496549, 0.613221, 0.800731, 1.1119, 1.62933", \
            "0.284059, 0.433533, 0.509934, 0.626626, 0.814174, 1.12533, 1.64274", \
            "0.300732, 0.45018, 0.526573, 0.643304, 0.830862, 1.14194, 1.65941", \
            "0.323077, 0.472366, 0.548758, 0.665541, 0.853124, 1.16417, 1.68164", \
            "0.357663, 0.506576, 0.582957, 0.699811, 0.887437, 1.19845, 1.71595", \
            "0.409681, 0.557887, 0.634213, 0.751031, 0.938751, 1.24979, 1.76733" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0727076, 0.202606, 0.290652, 0.438615, 0.696916, 1.13594, 1.8779", \
            "0.0727757, 0.202589, 0.290701, 0.438652, 0.696907, 1.13616, 1.8779", \
            "0.0727139, 0.202791, 0.290514, 0.438667, 0.696887, 1.13596, 1.87789", \
            "0.0727482, 0.202913, 0.29063, 0.438718, 0.696906, 1.1361, 1.87787", \
            "0.0725871, 0.202997, 0.290892, 0.438812, 0.696866, 1.13603, 1.87784", \
            "0.0721854, 0.203042, 0.291027, 0.438872, 0.696729, 1.13599, 1.87778", \
            "0.0719218, 0.203129, 0.291069, 0.438932, 0.696609, 1.13594, 1.87768" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.637002, 0.875399, 0.975836, 1.11002, 1.30028, 1.5847, 2.03454", \
            "0.645488, 0.883839, 0.984317, 1.11853, 1.30879, 1.59325, 2.04306", \
            "0.658852, 0.897, 0.997572, 1.13183, 1.32213, 1.6066, 2.05646", \
            "0.675379, 0.913287, 1.014, 1.14836, 1.33875, 1.62328, 2.07312", \
            "0.697629, 0.93517, 1.03601, 1.17057, 1.36101, 1.64562, 2.09548", \
            "0.731986, 0.969112, 1.07013, 1.20475, 1.39538, 1.68002, 2.12991", \
            "0.782797, 1.01954, 1.12072, 1.25548, 1.44615, 1.73085, 2.18073" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.150913, 0.303798, 0.376393, 0.487748, 0.673863, 0.998702, 1.56368", \
            "0.150813, 0.303773, 0.376462, 0.487799, 0.673776, 0.99783, 1.56367", \
            "0.150599, 0.303784, 0.376557, 0.487906, 0.674384, 0.998731, 1.56364", \
            "0.150509, 0.303802, 0.376824, 0.488211, 0.674411, 0.997894, 1.56362", \
            "0.1502, 0.303759, 0.377189, 0.488516, 0.674827, 0.99816, 1.5636", \
            "0.149871, 0.303698, 0.377373, 0.489299, 0.675438, 0.998359, 1.56357", \
            "0.149535, 0.30355, 0.377516, 0.489614, 0.675637, 0.998544, 1.56358" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0209679, 0.0211726, 0.0214346, 0.0215378, 0.0216012, 0.0216032, 0.0216677", \
            "0.0209205, 0.021125, 0.0214219, 0.0215237, 0.0215869, 0.0215887, 0.0216531", \
            "0.0209273, 0.0211268, 0.0214884, 0.02159, 0.0216503, 0.0216568, 0.0217197", \
            "0.0209987, 0.021196, 0.0216602, 0.02176, 0.0218239, 0.0218305, 0.0218925", \
            "0.0211522, 0.0214568, 0.0219944, 0.0220906, 0.0221563, 0.0221674, 0.0222312", \
            "0.0214569, 0.0222488, 0.0227339, 0.0228278, 0.0228976, 0.022912, 0.0229834", \
            "0.0218864, 0.024022, 0.0244394, 0.0245238, 0.0245977, 0.0246223, 0.0247015" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0205369, 0.0200142, 0.0203136, 0.0205502, 0.0205966, 0.0206277, 0.0206571", \
            "0.0204561, 0.0199259, 0.0203027, 0.0205352, 0.0205801, 0.0206125, 0.0206413", \
            "0.0204003, 0.0198505, 0.0203781, 0.0205998, 0.0206435, 0.0206758, 0.0207054", \
            "0.0203817, 0.0198048, 0.0205671, 0.0207762, 0.0208199, 0.0208522, 0.020882", \
            "0.0203928, 0.0200269, 0.0209411, 0.0211343, 0.0211767, 0.0212099, 0.0212398", \
            "0.0203818, 0.0209201, 0.0217411, 0.0219143, 0.0219558, 0.021989, 0.0220195", \
            "0.020005, 0.0227979, 0.023497, 0.0236438, 0.0236834, 0.0237173, 0.0237487" \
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
            "0.257061, 0.40767, 0.483956, 0.600496, 0.78793, 1.09886, 1.61622", \
            "0.265658, 0.416238, 0.492539, 0.609102, 0.796517, 1.10739, 1.62479", \
            "0.278977, 0.42963, 0.505931, 0.622529, 0.809973, 1.12086, 1.63823", \
            "0.295649, 0.446283, 0.522596, 0.639232, 0.826691, 1.13754, 1.65493", \
            "0.317808, 0.468511, 0.544841, 0.66151, 0.848991, 1.15981, 1.67721", \
            "0.352315, 0.502802, 0.579125, 0.695838, 0.883375, 1.19416, 1.71157", \
            "0.404316, 0.554235, 0.630513, 0.747215, 0.93479, 1.24557, 1.76301" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.072305, 0.201891, 0.289655, 0.43731, 0.695211, 1.13425, 1.87624", \
            "0.0722602, 0.201993, 0.289699, 0.43737, 0.695226, 1.13438, 1.87623", \
            "0.072387, 0.20216, 0.289571, 0.437406, 0.695105, 1.13426, 1.87622", \
            "0.0723441, 0.202074, 0.289748, 0.437474, 0.695168, 1.13425, 1.87619", \
            "0.0723169, 0.202286, 0.289842, 0.437544, 0.69507, 1.13418, 1.87615", \
            "0.0722082, 0.202407, 0.289913, 0.437642, 0.695166, 1.13419, 1.87608", \
            "0.0719266, 0.202339, 0.289901, 0.437655, 0.695015, 1.13414, 1.87598" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.627733, 0.8689, 0.97007, 1.10475, 1.29537, 1.58006, 2.03009", \
            "0.636234, 0.877349, 0.978533, 1.11328, 1.3039, 1.58862, 2.03862", \
            "0.649602, 0.890533, 0.991823, 1.12662, 1.31727, 1.602, 2.05203", \
            "0.666295, 0.906858, 1.00828, 1.1432, 1.33394, 1.61872, 2.06874", \
            "0.68862, 0.92881, 1.0304, 1.16549, 1.35627, 1.64112, 2.09116", \
            "0.723067, 0.962836, 1.06461, 1.19973, 1.39073, 1.67562, 2.12567", \
            "0.773877, 1.01332, 1.1152, 1.25048, 1.44154, 1.72649, 2.17655" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.147751, 0.302053, 0.374869, 0.486185, 0.672579, 0.997189, 1.56236", \
            "0.147713, 0.30205, 0.374984, 0.486187, 0.672515, 0.996751, 1.56234", \
            "0.147558, 0.30202, 0.37501, 0.486268, 0.672962, 0.997187, 1.56231", \
            "0.147085, 0.301942, 0.375237, 0.486576, 0.673042, 0.996861, 1.56229", \
            "0.146822, 0.301842, 0.375438, 0.487196, 0.673475, 0.997102, 1.56229", \
            "0.146547, 0.30169, 0.375531, 0.487749, 0.67385, 0.997146, 1.56227", \
            "0.146501, 0.301647, 0.375581, 0.488148, 0.674141, 0.99732, 1.56228" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0209679, 0.0211726, 0.0214346, 0.0215378, 0.0216012, 0.0216032, 0.0216677", \
            "0.0209205, 0.021125, 0.0214219, 0.0215237, 0.0215869, 0.0215887, 0.0216531", \
            "0.0209273, 0.0211268, 0.0214884, 0.02159, 0.0216503, 0.0216568, 0.0217197", \
            "0.0209987, 0.021196, 0.0216602, 0.02176, 0.0218239, 0.0218305, 0.0218925", \
            "0.0211522, 0.0214568, 0.0219944, 0.0220906, 0.0221563, 0.0221674, 0.0222312", \
            "0.0214569, 0.0222488, 0.0227339, 0.0228278, 0.0228976, 0.022912, 0.0229834", \
            "0.0218864, 0.024022, 0.0244394, 0.0245238, 0.0245977, 0.0246223, 0.0247015" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0205369, 0.0200142, 0.0203136, 0.0205502, 0.0205966, 0.0206277, 0.0206571", \
            "0.0204561, 0.0199259, 0.0203027, 0.0205352, 0.0205801, 0.0206125, 0.0206413", \
            "0.0204003, 0.0198505, 0.0203781, 0.0205998, 0.0206435, 0.0206758, 0.0207054", \
            "0.0203817, 0.0198048, 0.0205671, 0.0207762, 0.0208199, 0.0208522, 0.020882", \
            "0.0203928, 0.0200269, 0.0209411, 0.0211343, 0.0211767, 0.0212099, 0.0212398", \
            "0.0203818, 0.0209201, 0.0217411, 0.0219143, 0.0219558, 0.021989, 0.0220195", \
            "0.020005, 0.0227979, 0.023497, 0.0236438, 0.0236834, 0.0237173, 0.0237487" \
          );
        }
      }
    }
  }
  cell (spire_plf1_1) {
    area : 70.1568;
    cell_leakage_power : 1.64111;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 1.56639;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 1.46192;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 1.805;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 1.22332;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 1.82029;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 1.71582;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 2.05889;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 1.47722;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00667873;
      rise_capacitance : 0.0066741;
      fall_capacitance : 0.00668335;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.210607, 0.323242, 0.567708" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.283797, 0.294238, 0.373307" \
          );
        }
      }
      internal_power () {
        rise_power (clock_energy_7) {
          values ( \
            "0.00868, 0.00860137, 0.00862423, 0.00882341, 0.00924571, 0.00999389, 0.0110787" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.0122401, 0.012165, 0.0120936, 0.0120377, 0.0119956, 0.0119706, 0.0119942" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00388145;
      rise_capacitance : 0.00388145;
      fall_capacitance : 0.00388146;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.05, 0.00625, -0.06875", \
            "0.15, 0.10625, 0.03125", \
            "0.40625, 0.34375, 0.25625" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.1, 0.05, -0.0375", \
            "0.1875, 0.15, 0.0625", \
            "0.34375, 0.3, 0.225" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.157031, 0.217969, 0.334766", \
            "0.172266, 0.212891, 0.299219", \
            "0.329687, 0.344922, 0.375391" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.177344, 0.228125, 0.344922", \
            "0.248437, 0.289062, 0.380469", \
            "0.507422, 0.522656, 0.573438" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00513364, 0.00476636, 0.00535751" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00967402, 0.00936926, 0.00991514" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00400432, 0.00367425, 0.00428748" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00889761, 0.00859187, 0.00918378" \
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
            "0.212867, 0.365556, 0.473559, 0.622184, 0.812516, 1.12066, 1.63553", \
            "0.221002, 0.372668, 0.479421, 0.627036, 0.817511, 1.12559, 1.64076", \
            "0.23441, 0.383325, 0.486741, 0.631873, 0.822178, 1.13059, 1.64573", \
            "0.252163, 0.397116, 0.495544, 0.636906, 0.827105, 1.13587, 1.65137", \
            "0.276793, 0.417455, 0.510159, 0.647001, 0.837203, 1.14634, 1.66204", \
            "0.315165, 0.451925, 0.538653, 0.670793, 0.860945, 1.17052, 1.68672", \
            "0.371152, 0.50564, 0.58777, 0.716432, 0.90666, 1.21677, 1.73297" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0590372, 0.259101, 0.374033, 0.514874, 0.73957, 1.14484, 1.8796", \
            "0.0590331, 0.256303, 0.370904, 0.512315, 0.738667, 1.14457, 1.87877", \
            "0.0589737, 0.249075, 0.36242, 0.505283, 0.735187, 1.14416, 1.87934", \
            "0.0590151, 0.238533, 0.349861, 0.495025, 0.730791, 1.1435, 1.87749", \
            "0.059106, 0.226529, 0.335414, 0.48386, 0.725073, 1.14256, 1.8787", \
            "0.05906, 0.214434, 0.320593, 0.471752, 0.718618, 1.14131, 1.87742", \
            "0.0605571, 0.206069, 0.309531, 0.462565, 0.714616, 1.14221, 1.87942" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.613172, 0.84643, 0.942375, 1.07316, 1.26081, 1.54395, 1.99307", \
            "0.619162, 0.852202, 0.948016, 1.07872, 1.26657, 1.54947, 1.9985", \
            "0.626815, 0.859116, 0.955027, 1.08564, 1.27335, 1.55639, 2.00558", \
            "0.635775, 0.867116, 0.962783, 1.09345, 1.28103, 1.56408, 2.01318", \
            "0.650021, 0.880082, 0.975823, 1.10626, 1.29391, 1.57695, 2.02611", \
            "0.677751, 0.906759, 1.00219, 1.13258, 1.3202, 1.60319, 2.05221", \
            "0.727254, 0.954972, 1.05043, 1.18094, 1.36848, 1.6514, 2.10067" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.164822, 0.2936, 0.363375, 0.476725, 0.667006, 0.994318, 1.563", \
            "0.164115, 0.293396, 0.36333, 0.476429, 0.666976, 0.99386, 1.56258", \
            "0.162588, 0.292825, 0.363161, 0.47635, 0.666739, 0.994156, 1.5627", \
            "0.159726, 0.291847, 0.36211, 0.475753, 0.666332, 0.994058, 1.56243", \
            "0.156673, 0.29065, 0.361769, 0.47548, 0.66631, 0.993255, 1.56217", \
            "0.153855, 0.289811, 0.361027, 0.474946, 0.665633, 0.993542, 1.56113", \
            "0.15187, 0.288952, 0.360643, 0.474816, 0.66544, 0.994383, 1.56301" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0201925, 0.0204925, 0.0205924, 0.0206725, 0.0207619, 0.0208117, 0.0209057", \
            "0.0201337, 0.0204382, 0.020544, 0.0206297, 0.0207169, 0.0207648, 0.0208594", \
            "0.0201323, 0.0204436, 0.020554, 0.020642, 0.0207299, 0.0207803, 0.0208721", \
            "0.0202154, 0.0205191, 0.0206469, 0.0207355, 0.0208254, 0.0208773, 0.0209714", \
            "0.0204158, 0.0207107, 0.020841, 0.0209349, 0.0210324, 0.0210809, 0.0211846", \
            "0.0208288, 0.0211225, 0.0212424, 0.0213431, 0.0214447, 0.0215042, 0.0215995", \
            "0.0214694, 0.0218113, 0.0219209, 0.0220137, 0.0221141, 0.0221841, 0.022306" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0202024, 0.0195892, 0.0196878, 0.0197946, 0.0197928, 0.0197912, 0.0197927", \
            "0.0201193, 0.0195036, 0.0196429, 0.0197464, 0.0197425, 0.0197413, 0.0197417", \
            "0.0200704, 0.01945, 0.0196569, 0.0197496, 0.0197467, 0.0197443, 0.0197482", \
            "0.0200798, 0.0194497, 0.0197565, 0.0198367, 0.019836, 0.019833, 0.0198386", \
            "0.020162, 0.0196199, 0.0199771, 0.0200463, 0.0200444, 0.020042, 0.0200518", \
            "0.0203114, 0.0201051, 0.0204071, 0.0204644, 0.0204606, 0.0204615, 0.0204681", \
            "0.0203099, 0.0208688, 0.0211156, 0.0211569, 0.0211529, 0.0211531, 0.0211633" \
          );
        }
      }
    }
  }
  cell (spire_plf2_1) {
    area : 113.7024;
    cell_leakage_power : 3.12371;
    leakage_power () {
      when : "!CLK&!D0&!Q0&!D1&!Q1";
      value : 3.08597;
    }
    leakage_power () {
      when : "!CLK&!D0&Q0&!D1&Q1";
      value : 2.87702;
    }
    leakage_power () {
      when : "!CLK&D0&!Q0&D1&!Q1";
      value : 3.56318;
    }
    leakage_power () {
      when : "!CLK&D0&Q0&D1&Q1";
      value : 2.39984;
    }
    leakage_power () {
      when : "CLK&!D0&!Q0&!D1&!Q1";
      value : 3.37037;
    }
    leakage_power () {
      when : "CLK&!D0&Q0&!D1&Q1";
      value : 3.16143;
    }
    leakage_power () {
      when : "CLK&D0&!Q0&D1&!Q1";
      value : 3.84759;
    }
    leakage_power () {
      when : "CLK&D0&Q0&D1&Q1";
      value : 2.68425;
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
      capacitance : 0.0108598;
      rise_capacitance : 0.0108565;
      fall_capacitance : 0.010863;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.198707, 0.314453, 0.567708" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.268832, 0.278418, 0.382031" \
          );
        }
      }
      internal_power () {
        rise_power (clock_energy_7) {
          values ( \
            "0.0102991, 0.0102361, 0.0102712, 0.0104632, 0.0108646, 0.0115869, 0.0126634" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.0173017, 0.0172407, 0.017175, 0.0171183, 0.0170645, 0.0170307, 0.017095" \
          );
        }
      }
    }
    pin (D0) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00388164;
      rise_capacitance : 0.00388159;
      fall_capacitance : 0.00388169;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.05625, 0.0125, -0.0625", \
            "0.15625, 0.1125, 0.0375", \
            "0.41875, 0.35, 0.25625" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.10625, 0.06875, -0.0125", \
            "0.2, 0.1625, 0.08125", \
            "0.3625, 0.3125, 0.2375" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.141797, 0.202734, 0.319531", \
            "0.177344, 0.212891, 0.289062", \
            "0.355078, 0.360156, 0.375391" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.172266, 0.223047, 0.334766", \
            "0.263672, 0.299219, 0.385547", \
            "0.568359, 0.563281, 0.598828" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00517569, 0.00481559, 0.00540908" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00968565, 0.00938811, 0.00993342" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00398924, 0.00366567, 0.00428078" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00888001, 0.00858096, 0.00917376" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00384394;
      rise_capacitance : 0.00384387;
      fall_capacitance : 0.003844;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.05625, 0.0125, -0.05625", \
            "0.15625, 0.11875, 0.04375", \
            "0.43125, 0.35625, 0.26875" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.1, 0.0625, -0.01875", \
            "0.19375, 0.15625, 0.075", \
            "0.35625, 0.30625, 0.23125" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.141797, 0.202734, 0.319531", \
            "0.172266, 0.207813, 0.289062", \
            "0.344922, 0.35, 0.370312" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.172266, 0.223047, 0.334766", \
            "0.258594, 0.299219, 0.385547", \
            "0.563281, 0.558203, 0.59375" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00517569, 0.00481559, 0.00540908" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00968565, 0.00938811, 0.00993342" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (data_energy_3) {
          values ( \
            "0.00398924, 0.00366567, 0.00428078" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.00888001, 0.00858096, 0.00917376" \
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
            "0.210535, 0.398089, 0.5435, 0.715794, 0.906537, 1.2127, 1.72633", \
            "0.21894, 0.40351, 0.546138, 0.7167, 0.907535, 1.21383, 1.72762", \
            "0.232654, 0.409671, 0.544897, 0.71119, 0.902061, 1.20871, 1.72278", \
            "0.250681, 0.417639, 0.542804, 0.702874, 0.893568, 1.20086, 1.71536", \
            "0.275614, 0.431927, 0.545919, 0.698465, 0.889042, 1.19698, 1.71196", \
            "0.314358, 0.4606, 0.563315, 0.707824, 0.89826, 1.20705, 1.72244", \
            "0.370589, 0.510233, 0.60413, 0.74245, 0.932986, 1.2422, 1.75814" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0593796, 0.341631, 0.464936, 0.584851, 0.770785, 1.1478, 1.87836", \
            "0.0592172, 0.335089, 0.458086, 0.579796, 0.768718, 1.14778, 1.87984", \
            "0.0588761, 0.318147, 0.440171, 0.566104, 0.762878, 1.14756, 1.879", \
            "0.0585643, 0.295537, 0.415357, 0.547059, 0.754458, 1.14557, 1.87832", \
            "0.0583889, 0.270607, 0.387751, 0.525695, 0.744896, 1.14546, 1.87881", \
            "0.0584356, 0.245883, 0.359517, 0.503824, 0.733852, 1.14425, 1.8782", \
            "0.0600426, 0.227696, 0.338025, 0.486534, 0.72672, 1.14251, 1.87757" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.664713, 0.905342, 1.00166, 1.13274, 1.32061, 1.6037, 2.05267", \
            "0.668583, 0.908731, 1.005, 1.13594, 1.32391, 1.60701, 2.05621", \
            "0.6709, 0.909497, 1.00569, 1.13664, 1.32455, 1.60761, 2.0566", \
            "0.67244, 0.90921, 1.00523, 1.13609, 1.32387, 1.60693, 2.05584", \
            "0.67893, 0.913431, 1.00934, 1.14, 1.32777, 1.6107, 2.05989", \
            "0.699178, 0.931276, 1.02704, 1.15766, 1.34524, 1.62831, 2.07718", \
            "0.742928, 0.97316, 1.06875, 1.19935, 1.3869, 1.6699, 2.11891" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.183216, 0.300373, 0.367808, 0.478827, 0.667861, 0.995653, 1.56241", \
            "0.181699, 0.29978, 0.36741, 0.478933, 0.667822, 0.995336, 1.56288", \
            "0.178099, 0.298385, 0.366448, 0.478313, 0.667406, 0.994839, 1.56153", \
            "0.172927, 0.296459, 0.365523, 0.477383, 0.666868, 0.993746, 1.56158", \
            "0.167272, 0.294288, 0.363745, 0.476622, 0.666366, 0.994774, 1.56172", \
            "0.161463, 0.292331, 0.362412, 0.475834, 0.666455, 0.994039, 1.56191", \
            "0.157056, 0.290553, 0.361503, 0.475248, 0.666068, 0.993255, 1.56103" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0205017, 0.0206965, 0.0207633, 0.0208196, 0.0208898, 0.0209222, 0.0210081", \
            "0.0204326, 0.0206362, 0.0207118, 0.0207644, 0.0208386, 0.0208801, 0.0209586", \
            "0.0203975, 0.0206147, 0.0207033, 0.0207604, 0.0208374, 0.0208754, 0.0209517", \
            "0.0204313, 0.0206583, 0.0207581, 0.0208202, 0.0208974, 0.0209376, 0.0210232", \
            "0.0205798, 0.0208187, 0.0209229, 0.0209876, 0.0210756, 0.0211224, 0.0212102", \
            "0.0209334, 0.0211977, 0.0212953, 0.0213683, 0.021459, 0.021517, 0.021618", \
            "0.021509, 0.0218559, 0.0219447, 0.0220227, 0.0221189, 0.0221822, 0.0222872" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0203091, 0.0195245, 0.0196312, 0.0197571, 0.019753, 0.0197495, 0.0197552", \
            "0.0202144, 0.0194317, 0.0195867, 0.0197047, 0.019702, 0.0196994, 0.0197051", \
            "0.020133, 0.0193551, 0.0195899, 0.0196965, 0.0196952, 0.0196959, 0.0197033", \
            "0.0200937, 0.0193211, 0.0196658, 0.0197601, 0.0197607, 0.0197648, 0.0197751", \
            "0.0201199, 0.0194684, 0.0198599, 0.0199407, 0.0199449, 0.0199522, 0.0199653", \
            "0.0202036, 0.0199348, 0.0202592, 0.0203259, 0.0203334, 0.0203455, 0.0203609", \
            "0.0201348, 0.0206748, 0.020938, 0.0209915, 0.0210007, 0.021015, 0.0210333" \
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
            "0.210681, 0.398675, 0.540287, 0.706375, 0.89574, 1.20197, 1.71582", \
            "0.218995, 0.404144, 0.543162, 0.707834, 0.897276, 1.2037, 1.71752", \
            "0.232439, 0.410394, 0.542543, 0.703498, 0.893062, 1.19985, 1.71402", \
            "0.250017, 0.418482, 0.541161, 0.696654, 0.886181, 1.19346, 1.70812", \
            "0.274328, 0.432864, 0.544962, 0.693757, 0.883309, 1.19128, 1.70633", \
            "0.312288, 0.461618, 0.562944, 0.704534, 0.894143, 1.20285, 1.7183", \
            "0.367766, 0.51127, 0.604139, 0.740193, 0.929958, 1.23913, 1.75508" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0630657, 0.336463, 0.453744, 0.57369, 0.763319, 1.14533, 1.87738", \
            "0.0629669, 0.330443, 0.447383, 0.569079, 0.761458, 1.14619, 1.87933", \
            "0.0625556, 0.314629, 0.430768, 0.556839, 0.756263, 1.14592, 1.87827", \
            "0.0621415, 0.293319, 0.407872, 0.539153, 0.748711, 1.14391, 1.87754", \
            "0.0618126, 0.269784, 0.382036, 0.519579, 0.740004, 1.14416, 1.87818", \
            "0.0615498, 0.246342, 0.355737, 0.498937, 0.730291, 1.14288, 1.87794", \
            "0.0629072, 0.22919, 0.335809, 0.482733, 0.723721, 1.14158, 1.87697" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.649093, 0.88761, 0.983523, 1.11434, 1.30209, 1.58515, 2.03424", \
            "0.653476, 0.891463, 0.987331, 1.1181, 1.30591, 1.58902, 2.0381", \
            "0.656826, 0.89349, 0.989371, 1.12007, 1.30791, 1.59097, 2.03988", \
            "0.660055, 0.894974, 0.99074, 1.12149, 1.30916, 1.59213, 2.04121", \
            "0.668372, 0.901055, 0.996774, 1.12742, 1.31514, 1.59812, 2.04718", \
            "0.690127, 0.920615, 1.01634, 1.14698, 1.33462, 1.61774, 2.06671", \
            "0.734944, 0.963684, 1.05945, 1.19012, 1.37778, 1.66081, 2.1098" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.180018, 0.300086, 0.367571, 0.479073, 0.668472, 0.995762, 1.56319", \
            "0.178641, 0.299415, 0.367342, 0.478776, 0.668412, 0.995252, 1.56243", \
            "0.175332, 0.29835, 0.366374, 0.478297, 0.668152, 0.995, 1.56226", \
            "0.170699, 0.296746, 0.365531, 0.47805, 0.667513, 0.99444, 1.56247", \
            "0.165419, 0.29493, 0.364493, 0.477078, 0.667136, 0.994723, 1.56154", \
            "0.16051, 0.293188, 0.363162, 0.476405, 0.666867, 0.994044, 1.56254", \
            "0.156991, 0.29212, 0.362307, 0.475778, 0.666028, 0.993218, 1.5614" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0205017, 0.0206965, 0.0207633, 0.0208196, 0.0208898, 0.0209222, 0.0210081", \
            "0.0204326, 0.0206362, 0.0207118, 0.0207644, 0.0208386, 0.0208801, 0.0209586", \
            "0.0203975, 0.0206147, 0.0207033, 0.0207604, 0.0208374, 0.0208754, 0.0209517", \
            "0.0204313, 0.0206583, 0.0207581, 0.0208202, 0.0208974, 0.0209376, 0.0210232", \
            "0.0205798, 0.0208187, 0.0209229, 0.0209876, 0.0210756, 0.0211224, 0.0212102", \
            "0.0209334, 0.0211977, 0.0212953, 0.0213683, 0.021459, 0.021517, 0.021618", \
            "0.021509, 0.0218559, 0.0219447, 0.0220227, 0.0221189, 0.0221822, 0.0222872" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0203091, 0.0195245, 0.0196312, 0.0197571, 0.019753, 0.0197495, 0.0197552", \
            "0.0202144, 0.0194317, 0.0195867, 0.0197047, 0.019702, 0.0196994, 0.0197051", \
            "0.020133, 0.0193551, 0.0195899, 0.0196965, 0.0196952, 0.0196959, 0.0197033", \
            "0.0200937, 0.0193211, 0.0196658, 0.0197601, 0.0197607, 0.0197648, 0.0197751", \
            "0.0201199, 0.0194684, 0.0198599, 0.0199407, 0.0199449, 0.0199522, 0.0199653", \
            "0.0202036, 0.0199348, 0.0202592, 0.0203259, 0.0203334, 0.0203455, 0.0203609", \
            "0.0201348, 0.0206748, 0.020938, 0.0209915, 0.0210007, 0.021015, 0.0210333" \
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
