// Commands, sequencer states and fault codes shared by the receiver logic.
package rx_pkg;

    // COMMANDS FROM THE SEQUENCER TO THE WORD DOMAIN
    localparam logic [2:0] COMMAND_IDLE    = 3'd0;
    localparam logic [2:0] COMMAND_LOAD    = 3'd1;
    localparam logic [2:0] COMMAND_OFFSET  = 3'd2;
    localparam logic [2:0] COMMAND_TRACK   = 3'd3;
    localparam logic [2:0] COMMAND_LOCK    = 3'd4;
    localparam logic [2:0] COMMAND_MEASURE = 3'd5;
    localparam logic [2:0] COMMAND_ALIGN   = 3'd6;
    localparam logic [2:0] COMMAND_MISSION = 3'd7;

    // SEQUENCER STATES
    localparam logic [3:0] STATE_IDLE       = 4'd0;
    localparam logic [3:0] STATE_BIAS_WAIT  = 4'd1;
    localparam logic [3:0] STATE_CLOCK_WAIT = 4'd2;
    localparam logic [3:0] STATE_TRIM_LOAD  = 4'd3;
    localparam logic [3:0] STATE_OFFSET_CAL = 4'd4;
    localparam logic [3:0] STATE_LEVEL_TRACK = 4'd5;
    localparam logic [3:0] STATE_CDR_LOCK   = 4'd6;
    localparam logic [3:0] STATE_LEVEL_MEASURE = 4'd7;
    localparam logic [3:0] STATE_ALIGN      = 4'd8;
    localparam logic [3:0] STATE_MISSION    = 4'd9;
    localparam logic [3:0] STATE_FAULT      = 4'd15;

    // FAULT CODES
    localparam logic [3:0] FAULT_NONE           = 4'd0;
    localparam logic [3:0] FAULT_WORD_CLOCK     = 4'd1;
    localparam logic [3:0] FAULT_WORD_CLOCK_LOST = 4'd2;
    localparam logic [3:0] FAULT_LOAD_TIMEOUT   = 4'd3;
    localparam logic [3:0] FAULT_OFFSET_TIMEOUT = 4'd4;
    localparam logic [3:0] FAULT_OFFSET_RANGE   = 4'd5;
    localparam logic [3:0] FAULT_TRACK_TIMEOUT  = 4'd6;
    localparam logic [3:0] FAULT_LOCK_TIMEOUT   = 4'd7;
    localparam logic [3:0] FAULT_MEASURE_TIMEOUT = 4'd8;
    localparam logic [3:0] FAULT_ALIGN_TIMEOUT  = 4'd9;

endpackage
