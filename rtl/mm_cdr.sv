// Sign-sign Mueller-Muller loop on the error bits, driving the interpolator code.
module mm_cdr (
    input  logic        clk250,
    input  logic        rst_n,

    // captured word
    input  logic [63:0] msb,
    input  logic [63:0] lsb,
    input  logic [7:0]  error_a,
    input  logic [7:0]  error_b,

    input  logic        enable,
    input  logic [1:0]  banks,            // bank B, bank A: error slicer at the outer level
    input  logic [2:0]  words_per_step,   // N, held within LATENCY + 1 .. 4
    input  logic [2:0]  lock_span,
    input  logic [7:0]  lock_decisions,
    input  logic        override,
    input  logic [5:0]  override_code,

    output logic [5:0]  code,
    output logic [15:0] weights,          // w0 .. w15
    output logic        quadrant_i,       // qi
    output logic        quadrant_q,       // qq
    output logic        locked
);

    // LOOP LATENCY
    // D = 2 words. A word sampled with code c reaches din one word later (the lane's
    // delivery), sits in the capture register during the next word, and its votes move the
    // code register at the end of that word, so the third word after it is the first one
    // sampled with a code that it changed. The first D words of each period of N were
    // sampled before the last step and are not counted, so every decision rests on the
    // N - D words sampled since; N below D + 1 would leave it nothing fresh.
    localparam int LATENCY = 2;
    localparam int N_MIN = LATENCY + 1;
    localparam int N_MAX = 4;

    // VOTES
    // At an error bit whose symbol is +3 the error sign times d(k-1) - d(k+1) is positive
    // when h1 exceeds h-1, that is when the sampling instant is early, so the code moves
    // later on a positive sum.
    function automatic logic signed [5:0] vote(input logic error, input logic earlier,
                                               input logic later, input logic top);
        if (!top || earlier == later) return 6'sd0;
        return (error ~^ earlier) ? 6'sd1 : -6'sd1;
    endfunction

    logic signed [5:0] word_votes;

    always_comb begin
        word_votes = '0;
        for (int group = 0; group < 8; group++) begin
            if (banks[0])
                word_votes += vote(error_a[group], msb[8 * group + 4], msb[8 * group + 6],
                                   msb[8 * group + 5] & ~lsb[8 * group + 5]);
            if (banks[1])
                word_votes += vote(error_b[group], msb[8 * group + 3], msb[8 * group + 5],
                                   msb[8 * group + 4] & ~lsb[8 * group + 4]);
        end
    end

    // STEP EVERY N WORDS
    logic [2:0] step_words;
    logic [2:0] word_count;
    logic signed [8:0] sum;
    logic signed [8:0] total;
    logic decide;
    logic fresh;
    logic [5:0] next_code;

    assign step_words = words_per_step < 3'(N_MIN) ? 3'(N_MIN)
                      : words_per_step > 3'(N_MAX) ? 3'(N_MAX) : words_per_step;
    assign fresh = word_count >= 3'(LATENCY);
    assign total = fresh ? sum + {{3{word_votes[5]}}, word_votes} : sum;
    assign decide = enable && !override && word_count == step_words - 3'd1;

    always_comb
        if (override) next_code = override_code;
        else if (decide && total > 0) next_code = code + 6'd1;
        else if (decide && total < 0) next_code = code - 6'd1;
        else next_code = code;

    always_ff @(posedge clk250 or negedge rst_n)
        if (!rst_n) begin
            word_count <= '0;
            sum <= '0;
        end else if (!enable || override || decide) begin
            word_count <= '0;
            sum <= '0;
        end else begin
            word_count <= word_count + 3'd1;
            if (fresh) sum <= total;
        end

    // INTERPOLATOR PINS
    // quadrant q = code / 16, step n = code mod 16; w0 .. w(m-1) on with m = n in quadrants
    // 0 and 2 and 16 - n in 1 and 3; qi in quadrants 1 and 2, qq in 2 and 3
    function automatic logic [15:0] unit_weights(input logic [4:0] value);
        logic [4:0] units;
        units = value[4] ? 5'd16 - {1'b0, value[3:0]} : {1'b0, value[3:0]};
        for (int unit = 0; unit < 16; unit++) unit_weights[unit] = unit < units;
    endfunction

    always_ff @(posedge clk250 or negedge rst_n)
        if (!rst_n) begin
            code <= '0;
            weights <= '0;
            quadrant_i <= 1'b0;
            quadrant_q <= 1'b0;
        end else begin
            code <= next_code;
            weights <= unit_weights(next_code[4:0]);
            quadrant_i <= next_code[5] ^ next_code[4];
            quadrant_q <= next_code[5];
        end

    // LOCK
    // Locked once the code has stayed within lock_span of one code for lock_decisions
    // decisions in a row; a wrap from 63 to 0 counts as one step.
    logic [5:0] reference;
    logic [7:0] steady;
    logic [5:0] distance;
    logic [5:0] magnitude;

    assign distance = next_code - reference;
    assign magnitude = distance[5] ? -distance : distance;

    always_ff @(posedge clk250 or negedge rst_n)
        if (!rst_n) begin
            reference <= '0;
            steady <= '0;
            locked <= 1'b0;
        end else if (!enable || override) begin
            reference <= next_code;
            steady <= '0;
            locked <= 1'b0;
        end else if (decide) begin
            if (magnitude > {3'd0, lock_span}) begin
                reference <= next_code;
                steady <= '0;
            end else if (steady >= lock_decisions) begin
                locked <= 1'b1;
            end else begin
                steady <= steady + 8'd1;
            end
        end

endmodule
