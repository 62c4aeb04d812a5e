`timescale 1ns/1fs

module dhacf_counter_case #(
    parameter NAME = "case",
    parameter real T0_SENSE = 7.4e-9,
    parameter real K_SENSE = 2.7e4,
    parameter real T0_REF = 7.4e-9,
    parameter real K_REF = 2.7e4,
    parameter real C_REF = 302.0e-15,
    parameter real SENSE_STEP = 5.2e-15,
    parameter real ARRAY_32 = 41.6e-15,
    parameter real ARRAY_64 = 83.2e-15,
    parameter real ARRAY_96 = 124.8e-15,
    parameter real ARRAY_127 = 165.1e-15,
    parameter real ELECTRODE = 330.0e-15,
    parameter int TRIM_SENSE = 16,
    parameter int TRIM_REF = 64,
    parameter int GATE_CYCLES = 1000,
    parameter int COUNTS = 2,
    parameter int CHANGE_AFTER = 0,
    parameter int NEXT_GATE_CYCLES = 0,
    parameter real GATE_NS = 0.0,
    parameter real RELEASE_NS = 100.3
) (
    output logic done,
    output int   failures,
    output int   checked
);

    localparam real NS = 1.0e9;
    localparam int HISTORY = 1 << 19;
    localparam int FIRST_LATENCY = 6;

    // expected ratio
    // The model's half periods are delays rounded to its 1 fs precision, so the
    // ratio is taken from the rounded periods.
    function automatic real simulated_period(input real period);
        return 2.0 * $floor(0.5 * period * NS * 1.0e6 + 0.5) / 1.0e6;
    endfunction

    function automatic real array(input int code);
        if (code < 32) return ARRAY_32 * code / 32.0;
        else if (code < 64) return ARRAY_32 + (ARRAY_64 - ARRAY_32) * (code - 32) / 32.0;
        else if (code < 96) return ARRAY_64 + (ARRAY_96 - ARRAY_64) * (code - 64) / 32.0;
        else return ARRAY_96 + (ARRAY_127 - ARRAY_96) * (code - 96) / 31.0;
    endfunction

    real period_ref, period_sense, ratio;

    initial begin
        period_ref = simulated_period(T0_REF + K_REF * (C_REF + array(TRIM_REF)));
        period_sense = simulated_period(T0_SENSE + K_SENSE * (ELECTRODE + SENSE_STEP * TRIM_SENSE));
        ratio = 1.0 - period_ref / period_sense;
    end

    // model and counter
    real         electrode;
    logic [4:0]  trim_sense;
    logic [6:0]  trim_ref;
    logic [17:0] gate_cycles;
    logic        rst_n;
    wire         sense_clk, ref_clk, beat;
    wire  [15:0] count;
    wire         count_valid;

    dhacf_model #(
        .T0_SENSE(T0_SENSE), .K_SENSE(K_SENSE), .T0_REF(T0_REF), .K_REF(K_REF),
        .C_REF(C_REF), .SENSE_STEP(SENSE_STEP), .ARRAY_32(ARRAY_32), .ARRAY_64(ARRAY_64),
        .ARRAY_96(ARRAY_96), .ARRAY_127(ARRAY_127)
    ) model (
        .electrode(electrode), .trim_sense(trim_sense), .trim_ref(trim_ref),
        .sense_clk(sense_clk), .ref_clk(ref_clk), .beat(beat)
    );

    dhacf_counter dut (
        .clk(ref_clk), .rst_n(rst_n), .beat(beat), .gate_cycles(gate_cycles),
        .count(count), .count_valid(count_valid)
    );

    // beat rises as the synchroniser samples them, cumulative by clock edge
    int   rises [HISTORY];
    int   edge_index = 0;
    int   rise_total = 0;
    logic beat_sampled = 1'b0;

    always @(posedge ref_clk) begin
        edge_index++;
        if (beat === 1'b1 && beat_sampled === 1'b0) rise_total++;
        beat_sampled = beat;
        rises[edge_index % HISTORY] = rise_total;
    end

    // gate lengths
    function automatic int gate_length(input int gate);
        return CHANGE_AFTER > 0 && gate > CHANGE_AFTER + 1 ? NEXT_GATE_CYCLES : GATE_CYCLES;
    endfunction

    int edge_limit;

    initial begin
        edge_limit = FIRST_LATENCY + 2 * COUNTS + 8;
        for (int gate = 1; gate <= COUNTS; gate++) edge_limit += gate_length(gate);
    end

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s count %0d: %s", NAME, checked + 1, what);
    endtask

    // checks at the falling edge, away from the counter's own edges
    int          last_edge;
    int          change_edge = -1;
    realtime     last_time;
    logic [15:0] held_count = '0;
    logic        valid_before = 1'b0;

    initial begin
        done = 1'b0;
        failures = 0;
        checked = 0;
    end

    // stimulus
    int release_edge;

    initial begin
        electrode = ELECTRODE;
        trim_sense = TRIM_SENSE;
        trim_ref = TRIM_REF;
        gate_cycles = GATE_CYCLES;
        rst_n = 1'b0;
        #(RELEASE_NS);
        rst_n = 1'b1;
        release_edge = edge_index;
        last_edge = edge_index;
    end

    task automatic check_count();
        int   length = gate_length(checked + 1);
        int   cycles = edge_index - last_edge;
        int   seen;
        real  expected;

        // gate timing
        if (checked == 0) begin
            if (cycles <= length || cycles > length + FIRST_LATENCY)
                fail($sformatf("first count %0d cycles after release, %0d to %0d expected",
                               cycles, length + 1, length + FIRST_LATENCY));
        end else if (cycles != length) begin
            fail($sformatf("gate of %0d cycles, %0d expected", cycles, length));
        end
        if (GATE_NS > 0.0 && checked > 0 && ($realtime - last_time - GATE_NS > period_ref
                                             || GATE_NS - ($realtime - last_time) > period_ref))
            fail($sformatf("gate of %.3f ns, %.3f ns expected to one cycle (%.6f ns)",
                           $realtime - last_time, GATE_NS, period_ref));

        // count against the ratio, within one count
        expected = length * ratio;
        if (expected > 65535.0) expected = 65535.0;
        if (count - expected > 1.0 || expected - count > 1.0)
            fail($sformatf("count %0d, %.3f expected from the ratio %.6f", count, expected, ratio));

        // count against the beat rises that the synchroniser saw in the gate
        seen = rises[(edge_index - 2) % HISTORY] - rises[(edge_index - 2 - length) % HISTORY];
        if (seen > 65535) seen = 65535;
        if (count !== seen[15:0])
            fail($sformatf("count %0d, %0d beat rises in the gate", count, seen));

        if ($test$plusargs("verbose"))
            $display("%s count %0d: %0d, %.3f from the ratio, %0d rises, %0d cycles, %.3f ns",
                     NAME, checked + 1, count, expected, seen, cycles, $realtime - last_time);

        held_count = count;
        last_edge = edge_index;
        last_time = $realtime;
        checked++;
        if (checked == CHANGE_AFTER) change_edge = edge_index + gate_length(checked + 1) / 2;
        if (checked == COUNTS) done = 1'b1;
    endtask

    always @(negedge ref_clk) begin
        if (rst_n === 1'b1 && !done) begin
            if (count_valid === 1'b1) begin
                if (valid_before) fail("count_valid high for more than one cycle");
                else check_count();
            end else if (count_valid !== 1'b0) begin
                fail("count_valid unknown");
            end else if (count !== held_count) begin
                fail($sformatf("count moved from %0d to %0d without count_valid", held_count, count));
                held_count = count;
            end

            if (edge_index == change_edge) gate_cycles = NEXT_GATE_CYCLES;

            if (!done && edge_index - release_edge > edge_limit) begin
                fail($sformatf("%0d of %0d counts in %0d cycles", checked, COUNTS,
                               edge_index - release_edge));
                done = 1'b1;
            end
        end
        valid_before = count_valid === 1'b1;
    end

endmodule


module dhacf_counter_tb;

    localparam int CASES = 6;
    localparam real LIMIT_NS = 3.0e6;

    logic [CASES-1:0] done;
    int               failures [CASES];
    int               checked [CASES];

    // loaded nodes at mid-code, as in every case
    localparam real SENSE_NODE = 330.0e-15 + 83.2e-15;
    localparam real REF_NODE = 302.0e-15 + 83.2e-15;
    localparam real TYPICAL_REF = 7.4e-9 + 2.7e4 * REF_NODE;
    localparam real FAST_REF = 1.0 / 140.0e6;
    localparam real FULL_REF = 8.0e-9;

    // typical rings near 56 MHz and a ratio near 0.04, a 1 ms gate of an odd length;
    // reset is released while the beat is high
    dhacf_counter_case #(
        .NAME("typical"), .GATE_CYCLES(56180), .COUNTS(2), .RELEASE_NS(100.3)
    ) typical (.done(done[0]), .failures(failures[0]), .checked(checked[0]));

    // fastest reference, 1 ms at 140 MHz
    dhacf_counter_case #(
        .NAME("fast_1ms"), .K_REF(1.2e4), .K_SENSE(1.2e4),
        .T0_REF(FAST_REF - 1.2e4 * REF_NODE), .T0_SENSE(FAST_REF / 0.96 - 1.2e4 * SENSE_NODE),
        .GATE_CYCLES(140000), .COUNTS(2), .GATE_NS(1.0e6), .RELEASE_NS(1000.7)
    ) fast_1ms (.done(done[1]), .failures(failures[1]), .checked(checked[1]));

    // a ratio near 0.35 fills the count, just below the limit and past it
    dhacf_counter_case #(
        .NAME("near_limit"), .K_REF(1.2e4), .K_SENSE(1.2e4),
        .T0_REF(FULL_REF - 1.2e4 * REF_NODE), .T0_SENSE(FULL_REF / 0.65 - 1.2e4 * SENSE_NODE),
        .GATE_CYCLES(187000), .COUNTS(1), .RELEASE_NS(33.1)
    ) near_limit (.done(done[2]), .failures(failures[2]), .checked(checked[2]));

    dhacf_counter_case #(
        .NAME("saturated"), .K_REF(1.2e4), .K_SENSE(1.2e4),
        .T0_REF(FULL_REF - 1.2e4 * REF_NODE), .T0_SENSE(FULL_REF / 0.65 - 1.2e4 * SENSE_NODE),
        .GATE_CYCLES(200000), .COUNTS(1), .RELEASE_NS(57.9)
    ) saturated (.done(done[3]), .failures(failures[3]), .checked(checked[3]));

    // gate_cycles changed in the middle of a gate, which keeps its length, off mid-code
    dhacf_counter_case #(
        .NAME("gate_change"), .TRIM_REF(61), .GATE_CYCLES(5003), .COUNTS(5), .CHANGE_AFTER(2),
        .NEXT_GATE_CYCLES(3000), .RELEASE_NS(250.2)
    ) gate_change (.done(done[4]), .failures(failures[4]), .checked(checked[4]));

    // gates shorter than the prescaler, then just longer, with a ratio near 0.2
    dhacf_counter_case #(
        .NAME("short_gates"), .T0_SENSE(TYPICAL_REF / 0.8 - 2.7e4 * SENSE_NODE),
        .GATE_CYCLES(3), .COUNTS(60), .CHANGE_AFTER(30), .NEXT_GATE_CYCLES(11), .RELEASE_NS(71.4)
    ) short_gates (.done(done[5]), .failures(failures[5]), .checked(checked[5]));

    int unfinished = 0;

    task automatic summarise();
        int total_failures = unfinished;
        int total_checked = 0;
        for (int index = 0; index < CASES; index++) begin
            total_failures += failures[index];
            total_checked += checked[index];
        end
        $display("summary: cases=%0d counts=%0d failures=%0d", CASES, total_checked, total_failures);
        $finish;
    endtask

    initial begin
        wait (&done === 1'b1);
        summarise();
    end

    // backstop in simulated time, past every case's own cycle limit
    initial begin
        #(LIMIT_NS);
        for (int index = 0; index < CASES; index++)
            if (done[index] !== 1'b1) begin
                unfinished++;
                $display("FAIL case %0d count %0d: not finished by %.0f ns", index,
                         checked[index] + 1, LIMIT_NS);
            end
        summarise();
    end

endmodule
