library (garbled) {
  time_unit : "1ns";
  cell (MOLT_LSHV_X1) {
    area : 72.576
    pin (A) {
      direction : input;
    }
  }
}
