// =============================================================================
// wolra_array.sv  Behavioural array for the sequencer benches
// =============================================================================

`timescale 1ns/1ps

// The latencies run from WL_EN to VALID: the fast one is the read bench's
// worst fast latency on the extracted leaves (8.54 ns, ss_cold), the quiet
// one its VALID at tt (54 to 55 ns), which leaves the quiet word 95 ns of
// its 150 ns strobe window.
module wolra_array #(
    parameter logic [127:0] FUSE_MAP      = 128'h0,
    parameter realtime      FAST_LATENCY  = 8.5,
    parameter realtime      QUIET_LATENCY = 55.0,
    parameter realtime      VALID_DELAY   = 0.5,
    parameter realtime      RELEASE_DELAY = 2.0,
    parameter int           MISSING_WORD  = -1
) (
    input  logic        EN,
    input  logic        QUIET,
    input  logic        PRE,
    input  logic        ARM,
    input  logic [7:0]  WL_EN,
    output logic [15:0] D,
    output logic        VALID
);

    logic [15:0] latched = '0;
    logic        fired   = 1'b0;
    int          rises   = 0;

    // Row whose latches never fire, -1 for none. A bench may change it
    // between walks.
    int          missing = MISSING_WORD;

    wire word_line = |WL_EN;

    // Data word of a row
    function automatic logic [15:0] fuse_word(input int row);
        return FUSE_MAP[16 * row +: 16];
    endfunction

    function automatic int selected_row(input logic [7:0] lines);
        for (int row = 0; row < 8; row++)
            if (lines[row]) return row;
        return -1;
    endfunction

    // -------------------------------------------------------------------------
    // Latch fire
    // -------------------------------------------------------------------------
    // The latches fire one latency after the word line rises, if the line is
    // still up, precharge is off and ARM holds. A later rise cancels a fire
    // that is still pending. The mode is taken as the line rises, as the
    // drivers do.

    task automatic fire(input int ticket, input int row, input realtime delay);
        #(delay);
        if (ticket == rises && word_line && EN && ARM && !PRE && row >= 0 && row != missing) begin
            latched = fuse_word(row);
            #(VALID_DELAY);
            if (ARM) fired = 1'b1;
        end
    endtask

    always @(posedge word_line) begin
        rises++;
        fork
            fire(rises, selected_row(WL_EN), QUIET ? QUIET_LATENCY : FAST_LATENCY);
        join_none
    end

    // Release
    always @(negedge ARM) #(RELEASE_DELAY) fired = 1'b0;

    always @(negedge EN) fired = 1'b0;

    assign D     = latched;
    assign VALID = fired;

endmodule
