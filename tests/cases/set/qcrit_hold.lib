/* qcrit_hold for the critical-charge bench's tests: the guard gate's function, its output on a capacitor */
library (qcrit_cases) {
  cell (qcrit_hold) {
    pin (Y) {
      direction : "output";
      function : "!A";
      three_state : "A^B";
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
  }
}
