`timescale 1ns/1fs

module dhacf_model #(
    // ring periods, T = T0 + K * C, with C the capacitance that the electrode and the
    // arrays add to the loaded node (s, s/F, F). The defaults are a fit at typical
    // on the extracted core; the model bench fits them again at each corner.
    parameter real T0_SENSE = 9.04e-9,
    parameter real K_SENSE = 22.2e3,
    parameter real T0_REF = 9.04e-9,
    parameter real K_REF = 22.4e3,
    parameter real C_REF = 299.0e-15,

    // sensing array, one code (F)
    parameter real SENSE_STEP = 1.3e-15,

    // reference trim array (F) at codes 32, 64, 96 and 127, against code 0, straight between
    // The drawn units couple to their neighbours' plates, so a bit adds less when
    // bit 6 is set and the array is not a sum of fixed bit weights.
    parameter real ARRAY_32 = 49.0e-15,
    parameter real ARRAY_64 = 96.9e-15,
    parameter real ARRAY_96 = 134.4e-15,
    parameter real ARRAY_127 = 170.5e-15,

    // rms period jitter of each ring (s), an estimate
    parameter real JITTER_SENSE = 0.0,
    parameter real JITTER_REF = 0.0,

    // flicker of each ring's frequency, h of S_y(f) = h / f (one-sided)
    parameter real FLICKER_SENSE = 0.0,
    parameter real FLICKER_REF = 0.0,

    // schmitt window as a share of the filtered swing
    parameter real HYSTERESIS = 0.25,
    parameter int SEED = 1
) (
    input  real        electrode,
    input  logic [4:0] trim_sense,
    input  logic [6:0] trim_ref,
    output logic       sense_clk,
    output logic       ref_clk,
    output logic       beat
);

    localparam real NS = 1.0e9;

    // loaded nodes and periods
    function automatic real array(input logic [6:0] code);
        if (code < 32) return ARRAY_32 * code / 32.0;
        else if (code < 64) return ARRAY_32 + (ARRAY_64 - ARRAY_32) * (code - 32) / 32.0;
        else if (code < 96) return ARRAY_64 + (ARRAY_96 - ARRAY_64) * (code - 64) / 32.0;
        else return ARRAY_96 + (ARRAY_127 - ARRAY_96) * (code - 96) / 31.0;
    endfunction

    real c_sense, c_ref, period_sense, period_ref;

    always @* begin
        c_sense = electrode + SENSE_STEP * trim_sense;
        c_ref = C_REF + array(trim_ref);
        period_sense = T0_SENSE + K_SENSE * c_sense;
        period_ref = T0_REF + K_REF * c_ref;
    end

    // flicker of each ring, as a fractional frequency
    real flicker_sense, flicker_ref;

    dhacf_flicker #(.H(FLICKER_SENSE), .SEED(SEED + 15485863)) sense_flicker (.y(flicker_sense));
    dhacf_flicker #(.H(FLICKER_REF), .SEED(SEED + 32452843)) ref_flicker (.y(flicker_ref));

    // rings
    // Each half period draws its own share of the jitter, from a seed of its ring.
    integer seed_sense = SEED;
    integer seed_ref = SEED + 7919;
    real sense_rise = 0.0;

    task automatic half_period(input real period, input real jitter, inout integer seed);
        #((0.5 * period + jitter / $sqrt(2.0) * $dist_normal(seed, 0, 1000000) / 1.0e6) * NS);
    endtask

    initial begin
        sense_clk = 1'b0;
        #0.1;
        forever begin
            half_period(period_sense / (1.0 + flicker_sense), JITTER_SENSE, seed_sense);
            sense_clk = ~sense_clk;
            if (sense_clk) sense_rise = $realtime;
        end
    end

    initial begin
        ref_clk = 1'b0;
        #0.1;
        forever begin
            half_period(period_ref / (1.0 + flicker_ref), JITTER_REF, seed_ref);
            ref_clk = ~ref_clk;
        end
    end

    // mixer, low-pass and schmitt trigger
    // The mixer is the exclusive-NOR of the rings, so after the low-pass its level is a
    // triangle in the phase between them: one at zero phase, zero at half a cycle. The
    // phase is read at each reference rise, where the reference phase is whole.
    real phase, level;

    initial beat = 1'b0;

    always @(posedge ref_clk) begin
        phase = ($realtime - sense_rise) / (period_sense * NS);
        phase = phase - $floor(phase);
        level = 1.0 - 2.0 * (phase < 0.5 ? phase : 1.0 - phase);
        if (!beat && level > 0.5 + HYSTERESIS / 2) beat <= 1'b1;
        else if (beat && level < 0.5 - HYSTERESIS / 2) beat <= 1'b0;
    end

endmodule
