/* Four-stage chain in the form Yosys writes, instances out of order */

module shift(clk, rst_n, din, dout);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input din;
  wire din;
  output dout;
  wire dout;
  wire [3:0] stage;
  sg13g2_dfrbp_1 _7_ (
    .CLK(clk),
    .D(stage[2]),
    .Q(stage[3]),
    .Q_N(),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbp_1 _5_ (
    .CLK(clk),
    .D(stage[0]),
    .Q(stage[1]),
    .Q_N(),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbp_1 _4_ (
    .CLK(clk),
    .D(din),
    .Q(stage[0]),
    .Q_N(),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbp_1 _6_ (
    .CLK(clk),
    .D(stage[1]),
    .Q(stage[2]),
    .Q_N(),
    .RESET_B(rst_n)
  );
  assign dout = stage[3];
endmodule
