`timescale 1ns/1fs

module dhacf_counter_reset_tb;

    localparam real SENSE_NODE = 330.0e-15 + 83.2e-15;
    localparam real REF_NODE = 302.0e-15 + 83.2e-15;
    localparam real REF_PERIOD = 7.4e-9 + 2.7e4 * REF_NODE;
    localparam int  GATE_CYCLES = 40;
    localparam real SAMPLE_NS = 0.37;
    localparam int  REPORTED = 10;

    // model and counter, on a clock that the bench can stop
    real         electrode;
    logic [4:0]  trim_sense;
    logic [6:0]  trim_ref;
    logic [17:0] gate_cycles;
    logic        rst_n;
    logic        running;
    wire         sense_clk, ref_clk, beat;
    wire         clk;
    wire  [15:0] count;
    wire         count_valid;

    dhacf_model #(
        .T0_SENSE(REF_PERIOD / 0.8 - 2.7e4 * SENSE_NODE), .K_SENSE(2.7e4),
        .T0_REF(7.4e-9), .K_REF(2.7e4), .C_REF(302.0e-15), .SENSE_STEP(5.2e-15), .ARRAY_32(41.6e-15),
        .ARRAY_64(83.2e-15), .ARRAY_96(124.8e-15), .ARRAY_127(165.1e-15)
    ) model (
        .electrode(electrode), .trim_sense(trim_sense), .trim_ref(trim_ref),
        .sense_clk(sense_clk), .ref_clk(ref_clk), .beat(beat)
    );

    assign clk = ref_clk & running;

    dhacf_counter dut (
        .clk(clk), .rst_n(rst_n), .beat(beat), .gate_cycles(gate_cycles),
        .count(count), .count_valid(count_valid)
    );

    // unknown outputs, sampled on a free-running tick and on every output change
    logic checking = 1'b0;
    int   samples = 0;
    int   unknown = 0;
    int   pulses = 0;

    task automatic sample(input string where);
        if (checking) begin
            samples++;
            if (^{count, count_valid} === 1'bx) begin
                unknown++;
                if (unknown <= REPORTED)
                    $display("UNKNOWN at %.3f ns (%s): count %b, count_valid %b, rst_n %b, clock %s",
                             $realtime, where, count, count_valid, rst_n,
                             running ? "running" : "stopped");
            end
        end
    endtask

    initial forever begin
        #(SAMPLE_NS);
        sample("tick");
    end

    always @(count, count_valid) sample("change");

    always @(posedge clk) if (checking && count_valid === 1'b1) pulses++;

    // the clock starts and stops only while it is low
    task automatic clock_on();
        @(negedge ref_clk) running = 1'b1;
    endtask

    task automatic clock_off();
        @(negedge ref_clk) running = 1'b0;
    endtask

    task automatic cycles(input int number);
        repeat (number) @(posedge ref_clk);
    endtask

    initial begin
        electrode = 330.0e-15;
        trim_sense = 16;
        trim_ref = 64;
        gate_cycles = GATE_CYCLES;
        running = 1'b0;
        rst_n = 1'bx;

        // asserted from x and released with no clock, then the clock starts
        #20.3;
        rst_n = 1'b0;
        checking = 1'b1;
        #50.0;
        rst_n = 1'b1;
        #40.7;
        clock_on();
        cycles(4 * GATE_CYCLES);

        // asserted in the middle of a gate with the clock running, released between edges
        #(0.61 * REF_PERIOD * 1.0e9);
        rst_n = 1'b0;
        cycles(5);
        #(0.23 * REF_PERIOD * 1.0e9);
        rst_n = 1'b1;
        cycles(3 * GATE_CYCLES + 17);

        // a short glitch
        #(0.52 * REF_PERIOD * 1.0e9);
        rst_n = 1'b0;
        #1.0;
        rst_n = 1'b1;
        cycles(3 * GATE_CYCLES);

        // asserted with the clock stopped, then the clock starts under reset
        cycles(GATE_CYCLES / 2);
        clock_off();
        #30.1;
        rst_n = 1'b0;
        #40.2;
        clock_on();
        cycles(8);
        #(0.37 * REF_PERIOD * 1.0e9);
        rst_n = 1'b1;
        cycles(4 * GATE_CYCLES);

        $display("summary: samples=%0d pulses=%0d unknown_outputs=%0d", samples, pulses, unknown);
        $finish;
    end

endmodule
