// One register of each flip-flop and of the latch of the full scope, for the LVF check

module lvf_registers (
    input  wire clk,
    input  wire rst_n,
    input  wire set_n,
    input  wire se,
    input  wire si,
    input  wire din,
    output wire q_dfrbp_1,
    output wire q_dfrbp_2,
    output wire q_sdfrbpq_1,
    output wire q_sdfbbp_1,
    output wire q_dllrq_1
);

    // Clock every register straight from the ideal clock, so its clock to Q arc is the first arc of its path
    sg13g2_dfrbp_1 r_dfrbp_1 (
        .CLK(clk),
        .D(din),
        .RESET_B(rst_n),
        .Q(q_dfrbp_1),
        .Q_N()
    );

    sg13g2_dfrbp_2 r_dfrbp_2 (
        .CLK(clk),
        .D(din),
        .RESET_B(rst_n),
        .Q(q_dfrbp_2),
        .Q_N()
    );

    sg13g2_sdfrbpq_1 r_sdfrbpq_1 (
        .CLK(clk),
        .D(din),
        .SCD(si),
        .SCE(se),
        .RESET_B(rst_n),
        .Q(q_sdfrbpq_1)
    );

    sg13g2_sdfbbp_1 r_sdfbbp_1 (
        .CLK(clk),
        .D(din),
        .SCD(si),
        .SCE(se),
        .RESET_B(rst_n),
        .SET_B(set_n),
        .Q(q_sdfbbp_1),
        .Q_N()
    );

    // Open the latch while the clock is low, so GATE_N to Q starts on the falling clock
    sg13g2_dllrq_1 r_dllrq_1 (
        .GATE_N(clk),
        .D(din),
        .RESET_B(rst_n),
        .Q(q_dllrq_1)
    );

endmodule
