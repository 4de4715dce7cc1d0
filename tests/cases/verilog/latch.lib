library (spire_case) {
  cell (spire_latch_1) {
    latch (IQ, IQN) { enable : "GATE"; data_in : "D"; }
    pin (D) { direction : input; }
    pin (GATE) { direction : input; }
    pin (Q) { direction : output; function : "IQ"; }
  }
}
