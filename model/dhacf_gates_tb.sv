`timescale 1ns/1fs

// the model's beat counted in back-to-back gates, the electrode stepped after each
module dhacf_gates_tb #(
    parameter real T0_SENSE = 9.04e-9,
    parameter real K_SENSE = 22.2e3,
    parameter real T0_REF = 9.04e-9,
    parameter real K_REF = 22.4e3,
    parameter real C_REF = 299.0e-15,
    parameter real SENSE_STEP = 1.3e-15,
    parameter real ARRAY_32 = 49.0e-15,
    parameter real ARRAY_64 = 96.9e-15,
    parameter real ARRAY_96 = 134.4e-15,
    parameter real ARRAY_127 = 170.5e-15,
    parameter real JITTER_SENSE = 0.0,
    parameter real JITTER_REF = 0.0,
    parameter real FLICKER_SENSE = 0.0,
    parameter real FLICKER_REF = 0.0,
    parameter real ELECTRODE = 330.0e-15,
    parameter real ELECTRODE_STEP = 0.0,
    parameter int TRIM_REF = 64,
    parameter int GATE_CYCLES = 56000,
    parameter int GATES = 20,
    parameter int SEED = 1
);

    real electrode = ELECTRODE;
    logic rst_n;
    logic sense_clk, ref_clk, beat;
    logic [15:0] count;
    logic count_valid;

    dhacf_model #(
        .T0_SENSE(T0_SENSE), .K_SENSE(K_SENSE), .T0_REF(T0_REF), .K_REF(K_REF),
        .C_REF(C_REF), .SENSE_STEP(SENSE_STEP), .ARRAY_32(ARRAY_32), .ARRAY_64(ARRAY_64),
        .ARRAY_96(ARRAY_96), .ARRAY_127(ARRAY_127), .JITTER_SENSE(JITTER_SENSE),
        .JITTER_REF(JITTER_REF), .FLICKER_SENSE(FLICKER_SENSE), .FLICKER_REF(FLICKER_REF),
        .SEED(SEED)
    ) analog (
        .electrode(electrode), .trim_sense(5'd16), .trim_ref(TRIM_REF[6:0]),
        .sense_clk(sense_clk), .ref_clk(ref_clk), .beat(beat)
    );

    dhacf_counter counter (
        .clk(ref_clk), .rst_n(rst_n), .beat(beat), .gate_cycles(GATE_CYCLES[17:0]),
        .count(count), .count_valid(count_valid)
    );

    // beat frequency over the first gate, at ELECTRODE
    // The first rise comes at whatever phase the rings start in, so it is skipped.
    real first_rise, last_rise;
    int rises = 0;
    int gates = 0;

    always @(posedge beat)
        if (gates == 0) begin
            rises++;
            if (rises == 2) first_rise = $realtime;
            last_rise = $realtime;
        end

    always @(posedge ref_clk)
        if (count_valid) begin
            if (gates == 0)
                $display("beat_hz = %.9e", (rises - 2) / ((last_rise - first_rise) * 1.0e-9));
            $display("count = %0d", count);
            gates++;
            electrode = ELECTRODE + gates * ELECTRODE_STEP;
            if (gates == GATES) $finish;
        end

    // x to 0 is a falling edge, so the asynchronous reset takes
    initial begin
        rst_n = 1'b0;
        #100 rst_n = 1'b1;
    end

endmodule
