/* Chain with one flip-flop left unmapped */

module shift(clk, rst_n, din, dout);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input din;
  wire din;
  output dout;
  wire dout;
  wire [1:0] stage;
  \$_DFF_PN0_  _2_ (
    .C(clk),
    .D(stage[0]),
    .Q(stage[1]),
    .R(rst_n)
  );
  sg13g2_dfrbp_1 _1_ (
    .CLK(clk),
    .D(din),
    .Q(stage[0]),
    .Q_N(),
    .RESET_B(rst_n)
  );
  assign dout = stage[1];
endmodule
