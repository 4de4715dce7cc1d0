library (spire_case) {
  time_unit : "1ns";
  cell (spire_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : input;
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
