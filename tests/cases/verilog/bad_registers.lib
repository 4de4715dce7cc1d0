/* registers of several bits that the generator refuses */
library (spire_case) {
  time_unit : "1ns";
  cell (spire_two_clocks) {
    ff (IQ0, IQN0) { clocked_on : "CLK"; next_state : "D0"; }
    ff (IQ1, IQN1) { clocked_on : "CLK2"; next_state : "D1"; }
    pin (CLK) { direction : input; clock : true; }
    pin (CLK2) { direction : input; clock : true; }
    pin (D0) { direction : input; }
    pin (D1) { direction : input; }
    pin (Q0) { direction : output; function : "IQ0"; }
    pin (Q1) { direction : output; function : "IQ1"; }
  }
  cell (spire_falling_bit) {
    ff (IQ0, IQN0) { clocked_on : "CLK"; next_state : "D0"; }
    ff (IQ1, IQN1) { clocked_on : "!CLK"; next_state : "D1"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D0) { direction : input; }
    pin (D1) { direction : input; }
    pin (Q0) { direction : output; function : "IQ0"; }
    pin (Q1) { direction : output; function : "IQ1"; }
  }
  cell (spire_mixed_output) {
    ff (IQ0, IQN0) { clocked_on : "CLK"; next_state : "D0"; }
    ff (IQ1, IQN1) { clocked_on : "CLK"; next_state : "D1"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D0) { direction : input; }
    pin (D1) { direction : input; }
    pin (Q) { direction : output; function : "IQ0&IQ1"; }
  }
  cell (spire_same_state) {
    ff (IQ, IQN0) { clocked_on : "CLK"; next_state : "D0"; }
    ff (IQ, IQN1) { clocked_on : "CLK"; next_state : "D1"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D0) { direction : input; }
    pin (D1) { direction : input; }
    pin (Q0) { direction : output; function : "IQ"; }
  }
}
