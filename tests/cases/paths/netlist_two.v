/* Two-stage chain in the form Yosys writes */

module shift(clk, rst_n, din, dout);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input din;
  wire din;
  output dout;
  wire dout;
  wire _0_;
  wire [1:0] stage;
  sg13g2_dfrbp_1 _2_ (
    .CLK(clk),
    .D(stage[0]),
    .Q(stage[1]),
    .Q_N(_0_),
    .RESET_B(rst_n)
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
