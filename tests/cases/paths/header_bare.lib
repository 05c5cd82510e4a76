library (nokit_header) {
  time_unit : "1ns";
  cell (nokit_cell) {
    area : 1;
  }
}
