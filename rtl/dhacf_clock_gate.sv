// kit latch-based clock gate, enable sampled while clk is low
module dhacf_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    sg13g2_lgcp_1 icg (.CLK(clk), .GATE(enable), .GCLK(gated_clk));

endmodule
