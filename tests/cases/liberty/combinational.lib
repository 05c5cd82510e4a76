/* Two timing groups of one output: a combinational one without timing_type, and a clocked one */
library (case) {
  cell (cellA) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (delay2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.10000, 0.20000", "0.30000, 0.40000");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.50000, 0.60000", "0.70000, 0.80000");
        }
      }
    }
  }
}
