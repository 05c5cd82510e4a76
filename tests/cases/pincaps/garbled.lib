library (garbled) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  cell (cell_a) {
    area : 1;
    pin (D) {
      direction : input;
      capacitance : 0.002680;
      rise_capacitance : 0.0027x1;
      rise_capacitance_range (0.002600, 0.002860);
      fall_capacitance : 0.002637;
      fall_capacitance_range (0.002500, 0.002800);
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.003750;
      rise_capacitance : 0.003790;
      rise_capacitance_range (0.003700, 0.003900);
      fall_capacitance : 0.003710;
      fall_capacitance_range (0.003650, 0.003800);
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
    }
  }
  cell (cell_b) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.001500;
      rise_capacitance : 0.001560;
      rise_capacitance_range (0.001480, 0.001620);
      fall_capacitance : 0.001440;
      fall_capacitance_range (0.001400, 0.001500);
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.3;
    }
  }
}
