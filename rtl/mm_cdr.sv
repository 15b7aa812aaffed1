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
    input  logic [5:0]  vote_threshold,   // 0 counts as 1
    input  logic [3:0]  fast_log2,        // 2^fast_log2 words at a threshold of 1, 0 for none
    input  logic [2:0]  lock_span,        // peak to peak, codes
    input  logic [7:0]  lock_periods,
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
    // sampled with a code that it changed. The D words after a step were sampled before it
    // and are not counted.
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

    // STEP ON A THRESHOLD
    // A word carries about two votes and near lock their sum is mostly noise, so the sum is
    // kept while the code holds and the code moves only once it reaches vote_threshold either
    // way. Every word since the last step was sampled with the present code, so none is
    // dropped by holding. The code moves at most once every N words.
    logic [2:0] step_words;
    logic [15:0] fast_count;              // words since the start, held at 2^15
    logic fast;
    logic [2:0] since_step;               // words since the last step, held at N_MAX
    logic signed [8:0] sum;
    logic signed [8:0] total;
    logic signed [8:0] threshold;
    logic fresh;
    logic ready;
    logic step_up;
    logic step_down;
    logic [5:0] next_code;

    assign step_words = words_per_step < 3'(N_MIN) ? 3'(N_MIN)
                      : words_per_step > 3'(N_MAX) ? 3'(N_MAX) : words_per_step;
    assign fast = fast_log2 != '0 && fast_count < 16'd1 << fast_log2;
    assign threshold = fast || vote_threshold == '0 ? 9'sd1 : $signed({3'd0, vote_threshold});
    assign fresh = since_step >= 3'(LATENCY);
    assign total = fresh ? sum + {{3{word_votes[5]}}, word_votes} : sum;
    assign ready = enable && !override && since_step >= step_words - 3'd1;
    assign step_up = ready && total >= threshold;
    assign step_down = ready && total <= -threshold;

    always_comb
        if (override) next_code = override_code;
        else if (step_up) next_code = code + 6'd1;
        else if (step_down) next_code = code - 6'd1;
        else next_code = code;

    // FAST START
    // From the start the loop runs at a threshold of 1 for 2^fast_log2 words. Its wider walk
    // carries it out of the weak Mueller-Muller zero crossings between symbols, where a loop
    // at the full threshold can settle with the levels tracked there.
    always_ff @(posedge clk250 or negedge rst_n)
        if (!rst_n) fast_count <= '0;
        else if (!enable || override) fast_count <= '0;
        else if (!fast_count[15]) fast_count <= fast_count + 16'd1;

    // The sum stays under the threshold once ready, and before that it takes at most the
    // votes of N - 1 - D words, so nine bits hold it.
    always_ff @(posedge clk250 or negedge rst_n)
        if (!rst_n) begin
            since_step <= '0;
            sum <= '0;
        end else if (!enable || override || step_up || step_down) begin
            since_step <= '0;
            sum <= '0;
        end else begin
            if (since_step != 3'(N_MAX)) since_step <= since_step + 3'd1;
            sum <= total;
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
    // Every N words the code is compared with a reference, the code at which the window
    // began. Lock is declared once the code has stayed within lock_span codes peak to peak
    // for lock_periods periods in a row after the fast start, and a wider excursion starts the window again at
    // the present code. Offsets are taken modulo 64, so a wrap from 63 to 0 is one step.
    // Lock holds until the loop is stopped or overridden.
    logic [2:0] period_word;
    logic tick;
    logic [5:0] reference;
    logic signed [5:0] offset;
    logic signed [5:0] low;
    logic signed [5:0] high;
    logic signed [5:0] new_low;
    logic signed [5:0] new_high;
    logic [5:0] spread;
    logic [7:0] steady;

    assign tick = enable && !override && !fast && period_word >= step_words - 3'd1;
    assign offset = $signed(next_code - reference);
    assign new_low = offset < low ? offset : low;
    assign new_high = offset > high ? offset : high;
    assign spread = new_high - new_low;

    always_ff @(posedge clk250 or negedge rst_n)
        if (!rst_n) begin
            period_word <= '0;
            reference <= '0;
            low <= '0;
            high <= '0;
            steady <= '0;
            locked <= 1'b0;
        end else if (!enable || override || fast) begin
            period_word <= '0;
            reference <= next_code;
            low <= '0;
            high <= '0;
            steady <= '0;
            locked <= 1'b0;
        end else if (tick) begin
            period_word <= '0;
            if (spread > {3'd0, lock_span}) begin
                reference <= next_code;
                low <= '0;
                high <= '0;
                steady <= '0;
            end else begin
                low <= new_low;
                high <= new_high;
                if (steady >= lock_periods) locked <= 1'b1;
                else steady <= steady + 8'd1;
            end
        end else begin
            period_word <= period_word + 3'd1;
        end

endmodule
