library (nokit_gate_only) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sg13g2_slgcp_1) {
    area : 1;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.005;
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.002;
    }
    pin (SCE) {
      direction : input;
      capacitance : 0.002;
    }
    pin (GCLK) {
      direction : output;
      function : "CLK";
    }
  }
}
