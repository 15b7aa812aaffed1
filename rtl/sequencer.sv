// Bring-up sequencer on pclk, with a time-out on every step and a word-clock watchdog.
module sequencer
    import rx_pkg::*;
(
    input  logic        pclk,
    input  logic        rst_n,

    input  logic        run,
    input  logic        restart,
    input  logic [23:0] bias_wait,       // pclk cycles
    input  logic [23:0] step_timeout,    // pclk cycles
    input  logic [15:0] clock_timeout,   // pclk cycles without a heartbeat edge

    input  logic        heartbeat,       // synchronised toggle from the word domain
    input  logic [3:0]  done_id,         // last command the word domain finished
    input  logic [7:0]  cal_fault,

    output logic [3:0]  state,
    output logic [3:0]  fault_code,
    output logic [2:0]  command,
    output logic [3:0]  command_id,
    output logic        clock_alive
);

    // WORD CLOCK WATCHDOG
    logic        heartbeat_last;
    logic [15:0] silence;
    logic [1:0]  edges;
    logic        clock_lost;

    always_ff @(posedge pclk or negedge rst_n)
        if (!rst_n) begin
            heartbeat_last <= 1'b0;
            silence <= '0;
            edges <= '0;
        end else begin
            heartbeat_last <= heartbeat;
            if (heartbeat != heartbeat_last) begin
                silence <= '0;
                if (edges != 2'd3) edges <= edges + 2'd1;
            end else if (silence != 16'hFFFF) begin
                silence <= silence + 16'd1;
            end
        end

    assign clock_alive = edges >= 2'd2 && silence < clock_timeout;
    assign clock_lost = edges >= 2'd2 && silence >= clock_timeout;

    // STEPS
    logic [23:0] count;
    logic        finished;
    logic        timed_out;

    assign finished = done_id == command_id;
    assign timed_out = count >= step_timeout;

    task automatic issue(input logic [2:0] next_command, input logic [3:0] next_state);
        command <= next_command;
        command_id <= command_id + 4'd1;
        count <= '0;
        state <= next_state;
    endtask

    task automatic stop(input logic [3:0] code);
        fault_code <= code;
        state <= STATE_FAULT;
    endtask

    always_ff @(posedge pclk or negedge rst_n)
        if (!rst_n) begin
            state <= STATE_IDLE;
            fault_code <= FAULT_NONE;
            command <= COMMAND_IDLE;
            command_id <= '0;
            count <= '0;
        end else if (restart || (!run && state != STATE_IDLE)) begin
            fault_code <= FAULT_NONE;
            issue(COMMAND_IDLE, STATE_IDLE);
        end else begin
            if (count != 24'hFF_FFFF) count <= count + 24'd1;

            if (state >= STATE_TRIM_LOAD && state <= STATE_MISSION && clock_lost)
                stop(FAULT_WORD_CLOCK_LOST);
            else
                case (state)
                    STATE_IDLE:
                        if (run) begin
                            count <= '0;
                            state <= STATE_BIAS_WAIT;
                        end
                    // The DAC gate line needs about 11 ns after the reference; the wait is a
                    // register so that it can be set far longer than that at any pclk.
                    STATE_BIAS_WAIT:
                        if (count >= bias_wait) begin
                            count <= '0;
                            state <= STATE_CLOCK_WAIT;
                        end
                    STATE_CLOCK_WAIT:
                        if (clock_alive) issue(COMMAND_LOAD, STATE_TRIM_LOAD);
                        else if (timed_out) stop(FAULT_WORD_CLOCK);
                    STATE_TRIM_LOAD:
                        if (finished) issue(COMMAND_OFFSET, STATE_OFFSET_CAL);
                        else if (timed_out) stop(FAULT_LOAD_TIMEOUT);
                    STATE_OFFSET_CAL:
                        if (finished && cal_fault != '0) stop(FAULT_OFFSET_RANGE);
                        else if (finished) issue(COMMAND_TRACK, STATE_LEVEL_TRACK);
                        else if (timed_out) stop(FAULT_OFFSET_TIMEOUT);
                    STATE_LEVEL_TRACK:
                        if (finished) issue(COMMAND_LOCK, STATE_CDR_LOCK);
                        else if (timed_out) stop(FAULT_TRACK_TIMEOUT);
                    STATE_CDR_LOCK:
                        if (finished) issue(COMMAND_MEASURE, STATE_LEVEL_MEASURE);
                        else if (timed_out) stop(FAULT_LOCK_TIMEOUT);
                    STATE_LEVEL_MEASURE:
                        if (finished) issue(COMMAND_ALIGN, STATE_ALIGN);
                        else if (timed_out) stop(FAULT_MEASURE_TIMEOUT);
                    STATE_ALIGN:
                        if (finished) issue(COMMAND_MISSION, STATE_MISSION);
                        else if (timed_out) stop(FAULT_ALIGN_TIMEOUT);
                    default: ;
                endcase
        end

endmodule
