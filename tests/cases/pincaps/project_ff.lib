library (project_ff) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ns";
  cell (cell_a) {
    area : 1;
    pin (D) {
      direction : input;
      capacitance : 2.680;
      rise_capacitance : 2.721;
      rise_capacitance_range (2.600, 2.860);
      fall_capacitance : 2.637;
      fall_capacitance_range (2.500, 2.800);
    }
    pin (CLK) {
      direction : input;
      capacitance : 3.750;
      rise_capacitance : 3.790;
      rise_capacitance_range (3.700, 3.900);
      fall_capacitance : 3.710;
      fall_capacitance_range (3.650, 3.800);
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
      capacitance : 1.500;
      rise_capacitance : 1.560;
      rise_capacitance_range (1.480, 1.620);
      fall_capacitance : 1.440;
      fall_capacitance_range (1.400, 1.500);
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.3;
    }
  }
}
