// Four-stage shift register behind a clock gate

module gated_shift (
    input  wire clk,
    input  wire rst_n,
    input  wire en,
    input  wire din,
    output wire dout
);

    wire gclk;
    reg [3:0] stage;

    // Pass the clock while en is high; the test enable stays low
    sg13g2_slgcp_1 clock_gate (
        .CLK(clk),
        .GATE(en),
        .SCE(1'b0),
        .GCLK(gclk)
    );

    // Shift on the rising gated clock, clear while rst_n is low
    always @(posedge gclk or negedge rst_n) begin
        if (!rst_n)
            stage <= 4'b0000;
        else
            stage <= {stage[2:0], din};
    end

    assign dout = stage[3];

endmodule
