// Four-stage shift register

module shift (
    input  wire clk,
    input  wire rst_n,
    input  wire din,
    output wire dout
);

    reg [3:0] stage;

    // Shift on the rising clock, clear while rst_n is low
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            stage <= 4'b0000;
        else
            stage <= {stage[2:0], din};
    end

    assign dout = stage[3];

endmodule
