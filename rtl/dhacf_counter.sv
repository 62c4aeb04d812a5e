module dhacf_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        beat,
    input  logic [17:0] gate_cycles,
    output logic [15:0] count,
    output logic        count_valid
);

    localparam int PRESCALE = 3;

    // reset release
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // beat synchroniser and rising edge
    logic [2:0] beat_sync;
    logic       beat_rise;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) beat_sync <= '0;
        else          beat_sync <= {beat_sync[1:0], beat};

    assign beat_rise = beat_sync[1] & ~beat_sync[2];

    // gate timer
    // Only the prescaler runs on every clk edge. The upper bits are clocked
    // when the prescaler is at zero, for a borrow or a reload, so the gate still
    // lasts exactly gate_cycles cycles.
    logic [17:0]          reload;
    logic [PRESCALE-1:0]  timer_low;
    logic [17:PRESCALE]   timer_high;
    logic                 low_zero;
    logic                 gate_end;
    logic                 timer_clk;
    logic                 armed;

    // The timer leaves reset at 2, so the gate that opens the first full gate ends
    // once the beat synchroniser holds real samples. A beat that is already high at
    // release then falls in that gate and is not counted as a rise.
    localparam logic [PRESCALE-1:0] TIMER_START = 2;

    assign reload   = gate_cycles - 18'd1;
    assign low_zero = timer_low == '0;
    assign gate_end = low_zero && timer_high == '0;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)      timer_low <= TIMER_START;
        else if (gate_end) timer_low <= reload[PRESCALE-1:0];
        else               timer_low <= timer_low - 1'b1;

    dhacf_clock_gate timer_gate (.clk(clk), .enable(low_zero), .gated_clk(timer_clk));

    always_ff @(posedge timer_clk or negedge reset_n)
        if (!reset_n)      timer_high <= '0;
        else if (gate_end) timer_high <= reload[17:PRESCALE];
        else               timer_high <= timer_high - 1'b1;

    // the gate that ends right after reset only opens the first full gate
    always_ff @(posedge timer_clk or negedge reset_n)
        if (!reset_n)      armed <= 1'b0;
        else if (gate_end) armed <= 1'b1;

    // beat counter, clocked on a beat edge or a gate end
    logic [15:0] beats;
    logic [15:0] total;
    logic        beat_clk;

    assign total = beats + {15'd0, beat_rise && beats != 16'hffff};

    dhacf_clock_gate beat_gate (.clk(clk), .enable(beat_rise | gate_end), .gated_clk(beat_clk));

    always_ff @(posedge beat_clk or negedge reset_n)
        if (!reset_n)      beats <= '0;
        else if (gate_end) beats <= '0;
        else               beats <= total;

    // result, clocked once a gate
    logic count_clk;

    dhacf_clock_gate count_gate (.clk(clk), .enable(gate_end & armed), .gated_clk(count_clk));

    always_ff @(posedge count_clk or negedge reset_n)
        if (!reset_n) count <= '0;
        else          count <= total;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) count_valid <= 1'b0;
        else          count_valid <= gate_end & armed;

endmodule
