library (kit_pair_case) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    pin (CLK) {
      direction : "input";
      capacitance : 0.0028;
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.189861, 0.248624, 0.291634", \
            "0.227802, 0.286641, 0.329792", \
            "0.253596, 0.312431, 0.355503" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.172332, 0.223679, 0.258266", \
            "0.210076, 0.261551, 0.296151", \
            "0.235512, 0.286983, 0.321577" \
          );
        }
      }
    }
  }
  cell (sg13g2_dfrbpq_1) {
    area : 48.9888;
    pin (CLK) {
      direction : "input";
      capacitance : 0.0028;
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.189861, 0.260000, 0.291634", \
            "0.227802, 0.286641, 0.329792", \
            "0.253596, 0.312431, 0.355503" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.172332, 0.220000, 0.258266", \
            "0.210076, 0.261551, 0.296151", \
            "0.235512, 0.286983, 0.321577" \
          );
        }
      }
    }
  }
}
