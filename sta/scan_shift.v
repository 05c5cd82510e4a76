// Four-stage scan shift register behind a clock gate

module scan_shift (
    input  wire clk,
    input  wire rst_n,
    input  wire en,
    input  wire se,
    input  wire si,
    input  wire din,
    output wire dout
);

    wire gclk;
    wire [2:0] scan;
    reg last;

    // Pass the clock while en is high, or while se shifts the scan chain
    sg13g2_slgcp_1 clock_gate (
        .CLK(clk),
        .GATE(en),
        .SCE(se),
        .GCLK(gclk)
    );

    // Take din, or si while se is high, into the first stage
    sg13g2_sdfrbpq_1 scan_0 (
        .CLK(gclk),
        .D(din),
        .SCD(si),
        .SCE(se),
        .RESET_B(rst_n),
        .Q(scan[0])
    );

    // Shift in both modes: functional data and scan data take the same net
    sg13g2_sdfrbpq_1 scan_1 (
        .CLK(gclk),
        .D(scan[0]),
        .SCD(scan[0]),
        .SCE(se),
        .RESET_B(rst_n),
        .Q(scan[1])
    );

    sg13g2_sdfrbpq_1 scan_2 (
        .CLK(gclk),
        .D(scan[1]),
        .SCD(scan[1]),
        .SCE(se),
        .RESET_B(rst_n),
        .Q(scan[2])
    );

    // Close the chain with a plain stage, which shifts in either mode
    always @(posedge gclk or negedge rst_n) begin
        if (!rst_n)
            last <= 1'b0;
        else
            last <= scan[2];
    end

    assign dout = last;

endmodule
