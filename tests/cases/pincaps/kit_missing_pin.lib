library (kit_missing_pin) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ns";
  cell (cell_a) {
    area : 1;
    pin (D) {
      direction : "input";
      capacitance : 2.500;
      rise_capacitance : 2.500;
      rise_capacitance_range (2.400, 2.650);
      fall_capacitance : 2.650;
      fall_capacitance_range (2.450, 2.800);
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 300;
    }
  }
  cell (cell_b) {
    area : 1;
    pin (A) {
      direction : "input";
      capacitance : 1.600;
      rise_capacitance : 1.650;
      rise_capacitance_range (1.550, 1.700);
      fall_capacitance : 1.550;
      fall_capacitance_range (1.500, 1.600);
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 300;
    }
  }
}
