`timescale 1ps / 1ps

module power_workload;

    localparam real CLK_HALF_PS = 1.0e12 / 56.1e6 / 2.0;
    localparam real BEAT_HALF_PS = 1.0e12 / 2.2e6 / 2.0;
    localparam int GATE_CYCLES = 56100;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        beat = 1'b0;
    logic [15:0] count;
    logic        count_valid;

    dhacf_counter dut (
        .clk(clk),
        .rst_n(rst_n),
        .beat(beat),
        .gate_cycles(18'(GATE_CYCLES)),
        .count(count),
        .count_valid(count_valid)
    );

    always #(CLK_HALF_PS) clk = ~clk;

    // beat starts a third of a period late, so its edges do not line up with clk
    initial begin
        #(BEAT_HALF_PS / 3.0);
        forever #(BEAT_HALF_PS) beat = ~beat;
    end

    // one whole gate after reset and the first gate, recorded
    initial begin
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (GATE_CYCLES + 10) @(negedge clk);
        $dumpfile("workload.vcd");
        $dumpvars(0, dut);
        repeat (GATE_CYCLES) @(negedge clk);
        $dumpflush;
        $display("count = %0d", count);
        $finish;
    end

endmodule
