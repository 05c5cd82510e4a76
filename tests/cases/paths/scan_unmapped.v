/* Scan chain behind a clock gate with the plain stage left unmapped */

module scan_shift(clk, rst_n, en, se, si, din, dout);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input en;
  wire en;
  input se;
  wire se;
  input si;
  wire si;
  input din;
  wire din;
  output dout;
  wire dout;
  wire gclk;
  wire last;
  wire [1:0] scan;
  \$_DFF_PN0_  _1_ (
    .C(gclk),
    .D(scan[1]),
    .Q(last),
    .R(rst_n)
  );
  sg13g2_slgcp_1 clock_gate (
    .CLK(clk),
    .GATE(en),
    .GCLK(gclk),
    .SCE(se)
  );
  sg13g2_sdfrbpq_1 scan_0 (
    .CLK(gclk),
    .D(din),
    .Q(scan[0]),
    .RESET_B(rst_n),
    .SCD(si),
    .SCE(se)
  );
  sg13g2_sdfrbpq_1 scan_1 (
    .CLK(gclk),
    .D(scan[0]),
    .Q(scan[1]),
    .RESET_B(rst_n),
    .SCD(scan[0]),
    .SCE(se)
  );
  assign dout = last;
endmodule
