`timescale 1ns/1fs

// mean of the flicker over back-to-back windows
module dhacf_flicker_tb #(
    parameter real H = 1.0e-9,
    parameter real F_LOW = 1.0,
    parameter int DECADES = 4,
    parameter int PER_DECADE = 2,
    parameter real UPDATE_S = 1.0e-6,
    parameter real GATE_S = 1.0e-3,
    parameter int GATES = 20,
    parameter int SEED = 1
);

    localparam int SAMPLES = int'(GATE_S / UPDATE_S);

    real y;

    dhacf_flicker #(
        .H(H), .F_LOW(F_LOW), .DECADES(DECADES), .PER_DECADE(PER_DECADE),
        .UPDATE_S(UPDATE_S), .SEED(SEED)
    ) flicker (.y(y));

    // y holds from one update to the next, so samples taken half-way between
    // updates give the exact mean over a window.
    initial begin
        real sum;
        int windows;

        if (SAMPLES < 1 || $abs(SAMPLES * UPDATE_S - GATE_S) > 1.0e-6 * GATE_S)
            $fatal(1, "GATE_S = %g is not a whole number of updates", GATE_S);
        windows = 0;
        #(0.5 * UPDATE_S * 1.0e9);
        repeat (GATES) begin
            sum = 0.0;
            repeat (SAMPLES) begin
                sum += y;
                #(UPDATE_S * 1.0e9);
            end
            $display("mean = %.9e", sum / SAMPLES);
            windows++;
        end
        $display("windows = %0d", windows);
        $finish;
    end

endmodule
