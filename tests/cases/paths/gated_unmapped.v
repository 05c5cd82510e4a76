/* Chain behind a clock gate with one flip-flop left unmapped */

module gated_shift(clk, rst_n, en, din, dout);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input en;
  wire en;
  input din;
  wire din;
  output dout;
  wire dout;
  wire gclk;
  wire [1:0] stage;
  \$_DFF_PN0_  _2_ (
    .C(gclk),
    .D(stage[0]),
    .Q(stage[1]),
    .R(rst_n)
  );
  sg13g2_dfrbp_1 _1_ (
    .CLK(gclk),
    .D(din),
    .Q(stage[0]),
    .Q_N(),
    .RESET_B(rst_n)
  );
  sg13g2_slgcp_1 clock_gate (
    .CLK(clk),
    .GATE(en),
    .GCLK(gclk),
    .SCE(1'h0)
  );
  assign dout = stage[1];
endmodule
