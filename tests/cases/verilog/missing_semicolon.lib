library (spire_case) {
  time_unit : "1ns";
  cell (spire_tap) {
    area : 5.0
    dont_touch : true;
  }
}
