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
    area : 82.2528;
    cell_leakage_power : 0.409027;
    leakage_power () {
      when : "!CLK&!D&!Q";
      value : 0.343728;
    }
    leakage_power () {
      when : "!CLK&!D&Q";
      value : 0.371995;
    }
    leakage_power () {
      when : "!CLK&D&!Q";
      value : 0.413025;
    }
    leakage_power () {
      when : "!CLK&D&Q";
      value : 0.3027;
    }
    leakage_power () {
      when : "CLK&!D&!Q";
      value : 0.44576;
    }
    leakage_power () {
      when : "CLK&!D&Q";
      value : 0.474629;
    }
    leakage_power () {
      when : "CLK&D&!Q";
      value : 0.515659;
    }
    leakage_power () {
      when : "CLK&D&Q";
      value : 0.404719;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00902963;
      rise_capacitance : 0.00902526;
      fall_capacitance : 0.009034;
      max_transition : 0.4;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.111437, 0.213379, 0.380208" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.238902, 0.246777, 0.294792" \
          );
        }
      }
      internal_power () {
        when : "(D&Q)|(!D&!Q)";
        rise_power (clock_energy_7) {
          values ( \
            "0.0194777, 0.019361, 0.0192446, 0.0191734, 0.0191589, 0.0192148, 0.0193545" \
          );
        }
        fall_power (clock_energy_7) {
          values ( \
            "0.00815667, 0.00806459, 0.00796018, 0.00787109, 0.00782418, 0.00786215, 0.00793569" \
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
            "0.00815667, 0.00806459, 0.00796018, 0.00787109, 0.00782418, 0.00786215, 0.00793569" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.003973;
      rise_capacitance : 0.00397278;
      fall_capacitance : 0.00397321;
      max_transition : 0.8;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.0570312, 0.0132812, -0.0523438", \
            "0.155469, 0.111719, 0.0460937", \
            "0.472656, 0.374219, 0.286719" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.084375, 0.0460937, -0.0195313", \
            "0.171875, 0.133594, 0.0734375", \
            "0.292187, 0.259375, 0.221094" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ( \
            "0.116406, 0.167187, 0.248437", \
            "0.101172, 0.151953, 0.228125", \
            "0.172266, 0.243359, 0.334766" \
          );
        }
        fall_constraint (constraint_3x3) {
          values ( \
            "0.116406, 0.167187, 0.258594", \
            "0.167187, 0.207813, 0.304297", \
            "0.344922, 0.380469, 0.497266" \
          );
        }
      }
      internal_power () {
        rise_power (data_energy_3) {
          values ( \
            "0.00906669, 0.00880904, 0.0104901" \
          );
        }
        fall_power (data_energy_3) {
          values ( \
            "0.015215, 0.0150726, 0.0167103" \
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
            "0.118455, 0.200356, 0.244052, 0.314654, 0.433516, 0.631933, 0.962679", \
            "0.125467, 0.207379, 0.25108, 0.321655, 0.44051, 0.638882, 0.96972", \
            "0.137907, 0.219685, 0.263407, 0.333981, 0.452798, 0.651173, 0.981901", \
            "0.155438, 0.23686, 0.280588, 0.351161, 0.470044, 0.668499, 0.999329", \
            "0.180279, 0.261043, 0.304724, 0.375355, 0.494299, 0.692742, 1.02355", \
            "0.216483, 0.297236, 0.34084, 0.411568, 0.530619, 0.729245, 1.06006", \
            "0.264295, 0.346457, 0.390084, 0.461003, 0.580181, 0.77879, 1.10974" \
          );
        }
        rise_transition (delay_7x7) {
          values ( \
            "0.0352626, 0.113945, 0.171151, 0.271519, 0.443807, 0.733346, 1.2141", \
            "0.0352264, 0.113965, 0.171184, 0.271469, 0.443928, 0.733001, 1.21442", \
            "0.0350128, 0.114058, 0.171171, 0.271574, 0.443959, 0.73324, 1.2138", \
            "0.0347575, 0.114067, 0.171171, 0.271583, 0.443678, 0.733287, 1.21425", \
            "0.034497, 0.113838, 0.1711, 0.271484, 0.443968, 0.733236, 1.21384", \
            "0.03646, 0.113843, 0.171101, 0.271585, 0.44415, 0.733294, 1.21414", \
            "0.0392808, 0.115144, 0.172053, 0.272169, 0.444307, 0.733503, 1.21442" \
          );
        }
        cell_fall (delay_7x7) {
          values ( \
            "0.206515, 0.292069, 0.333958, 0.396068, 0.493624, 0.652695, 0.916462", \
            "0.213746, 0.29923, 0.341149, 0.403316, 0.500883, 0.659973, 0.92357", \
            "0.226582, 0.311991, 0.353924, 0.416148, 0.513799, 0.672888, 0.936727", \
            "0.243887, 0.32926, 0.3712, 0.433462, 0.531084, 0.690212, 0.953939", \
            "0.267485, 0.352965, 0.394892, 0.457085, 0.554713, 0.7138, 0.977623", \
            "0.302478, 0.388356, 0.430172, 0.492127, 0.589606, 0.748542, 1.01234", \
            "0.351279, 0.437632, 0.47912, 0.54061, 0.637763, 0.796728, 1.0602" \
          );
        }
        fall_transition (delay_7x7) {
          values ( \
            "0.0436843, 0.111545, 0.153936, 0.224545, 0.346388, 0.556282, 0.911743", \
            "0.0435539, 0.111584, 0.153978, 0.224473, 0.346596, 0.555758, 0.911246", \
            "0.0435208, 0.111563, 0.154014, 0.224869, 0.346503, 0.55636, 0.912124", \
            "0.0434459, 0.111569, 0.154114, 0.22486, 0.34667, 0.556384, 0.911524", \
            "0.0435075, 0.111543, 0.15394, 0.224717, 0.346536, 0.556338, 0.912071", \
            "0.0438996, 0.111533, 0.1537, 0.224124, 0.345894, 0.556043, 0.911589", \
            "0.0438666, 0.1112, 0.152959, 0.22318, 0.345383, 0.555865, 0.910509" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          values ( \
            "0.0461403, 0.046745, 0.0468813, 0.0469773, 0.0470922, 0.0472196, 0.0473423", \
            "0.0460795, 0.0466745, 0.0468144, 0.0469078, 0.0470208, 0.0471528, 0.0472728", \
            "0.0465474, 0.0471074, 0.0472422, 0.0473408, 0.047456, 0.0475939, 0.0477218", \
            "0.0476412, 0.0481428, 0.0482821, 0.0483945, 0.0485204, 0.0486625, 0.0487994", \
            "0.0494214, 0.0498512, 0.0499852, 0.0501038, 0.0502463, 0.0504065, 0.0505541", \
            "0.0522953, 0.0526296, 0.0527524, 0.0528807, 0.0530379, 0.0532147, 0.0533714", \
            "0.0565158, 0.0567285, 0.0568364, 0.0569614, 0.0571332, 0.0573293, 0.0575039" \
          );
        }
        fall_power (energy_7x7) {
          values ( \
            "0.0453409, 0.0453688, 0.0453908, 0.0454148, 0.0454474, 0.0454872, 0.0455268", \
            "0.0453816, 0.045409, 0.045431, 0.0454532, 0.0454863, 0.0455276, 0.0455693", \
            "0.046038, 0.0460626, 0.0460803, 0.0461029, 0.0461388, 0.0461809, 0.0462222", \
            "0.047281, 0.0473051, 0.047326, 0.0473503, 0.0473782, 0.0474194, 0.047467", \
            "0.0491427, 0.0491784, 0.0491998, 0.0492215, 0.0492485, 0.0492876, 0.0493308", \
            "0.0520451, 0.0521071, 0.0521283, 0.0521466, 0.052169, 0.0522054, 0.0522451", \
            "0.056199, 0.0563077, 0.0563368, 0.0563491, 0.0563712, 0.0564039, 0.056438" \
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
