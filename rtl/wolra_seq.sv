// =============================================================================
// wolra_seq.sv  WOLRA read sequencer
// =============================================================================

module wolra_seq #(
    parameter int SETTLE_STEPS = 40   // 2 us of 50 ns steps, at least
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        EN_IN,
    input  logic        QUIET_IN,
    input  logic        START,
    input  logic [15:0] D,
    input  logic        VALID,
    output logic        EN,
    output logic        QUIET,
    output logic        PRE,
    output logic [7:0]  WL_EN,
    output logic        ARM,
    output logic [15:0] DOUT,
    output logic        DSTB,
    output logic [2:0]  WADDR,
    output logic        BUSY
);

    // -------------------------------------------------------------------------
    // Phase table
    // -------------------------------------------------------------------------
    // A word is one turn of a five-bit Johnson counter, one step a state:
    //
    //   state   phase   quiet step   fast cycle
    //   S0      00000   0            0            precharge off
    //   S1      00001   1            1            word line on
    //   S2      00011   2            2
    //   S3      00111   3            3, 4         held two cycles in fast mode
    //   S4      01111   4            5            capture, strobe, word line off
    //   S5      11111   5            -            precharge on (quiet)
    //   S6-S7           6, 7         -            skipped in fast mode
    //   S8      11000   8            6            precharge on (fast)
    //   S9      10000   9            7            rest state between walks
    //
    // Only one bit moves on every transition that an output can see, so
    // the two-input decodes below cannot glitch. The fast jump from S4 to S8
    // moves four bits, none of which changes a decode. While PRE and the word
    // line are masked, the counter also times settling (whole turns from S5),
    // the wake-up precharge (S5 to S9) and the drain.

    localparam logic [4:0] S0 = 5'b00000;
    localparam logic [4:0] S5 = 5'b11111;
    localparam logic [4:0] S8 = 5'b11000;

    // Settling runs whole turns from S5, so that the wake-up precharge
    // follows as S5 to S9
    localparam int SETTLE_TURNS = SETTLE_STEPS > 10 ? (SETTLE_STEPS + 9) / 10 : 1;

    typedef enum logic [2:0] {OFF, SETTLE, WAKE, IDLE, WALK, DRAIN} state_t;

    // -------------------------------------------------------------------------
    // Clocks
    // -------------------------------------------------------------------------
    // Only the first prescaler stage runs on CLK, on its falling edge. Steps
    // are 50 ns edges of clk_div4, or falling CLK edges during a fast walk,
    // so every step edge lies half a cycle after the rising edge on which
    // the SoC moves START and QUIET_IN. fast_clock changes only while CLK and
    // clk_div4_n are both low: on the clk_div4 edge that begins a fast walk,
    // and on the step edge that leaves prescaler state 11 once the walk has
    // ended.

    logic clk_div2, clk_div2_n, clk_div4, clk_div4_n;
    logic step_clk, mode_clk, capture_clk;
    logic fast_clock;

    wolra_toggle #(.FALLING(1'b1)) prescale_first (.CLK(CLK), .RST_N, .Q(clk_div2), .QN(clk_div2_n));
    wolra_toggle prescale_second (.CLK(clk_div2), .RST_N, .Q(clk_div4), .QN(clk_div4_n));

    // In reset the step clock follows CLK and the gates are open, because
    // the prescaler stands still in reset and a simulation applies an
    // asynchronous reset only on an edge. The reset state is its own next
    // state until EN_IN is synchronised, so the edge that the select can cut
    // when reset is released changes nothing.
    wolra_clkmux step_select (.CLK0(clk_div4_n), .CLK1(CLK), .SELECT(fast_clock || !RST_N), .CLK(step_clk));

    // -------------------------------------------------------------------------
    // Phase counter
    // -------------------------------------------------------------------------

    logic [4:0] phase, phase_next;
    logic [1:0] fast_cycle;
    logic       en_meta, en_sync;
    logic       allow, ignore_start, start_seen, start_quiet;
    logic [7:0] select;
    state_t     state;

    wire in_s3 = phase[2] && !phase[3];
    wire in_s4 = phase[3] && !phase[4];
    wire in_s9 = phase[4] && !phase[3];

    wire run         = state == WALK && en_sync;
    wire walk_begins = state == IDLE && start_seen && en_sync && !fast_clock;
    wire fast_hold   = fast_clock && in_s3 && fast_cycle == 2'd3;

    always_comb begin
        logic advance;

        advance = walk_begins
               || (run && !(in_s9 && select[0]))
               || state == SETTLE
               || (state == WAKE && !in_s9)
               || (state == DRAIN && !fast_clock);

        if (state == OFF)
            phase_next = S5;
        else if (!advance || (run && fast_hold))
            phase_next = phase;
        else if (run && fast_clock && in_s4)
            phase_next = S8;
        else
            phase_next = {phase[3:0], !phase[4]};
    end

    always_ff @(posedge step_clk or negedge RST_N)
        if (!RST_N) begin
            phase   <= S0;
            en_meta <= 1'b0;
        end else begin
            phase   <= phase_next;
            en_meta <= EN_IN;
        end

    // -------------------------------------------------------------------------
    // START flags
    // -------------------------------------------------------------------------
    // START sets the flags at once, in any prescaler phase, and start_quiet
    // keeps QUIET_IN as it was at START. They are cleared and held clear from
    // the first edge of a walk until the walk or the drain ends.

    wolra_flag start_flag (.SET(START && !ignore_start), .CLEAR(ignore_start || !RST_N), .Q(start_seen));
    wolra_flag quiet_flag (.SET(START && QUIET_IN && !ignore_start), .CLEAR(ignore_start || !RST_N),
                           .Q(start_quiet));

    // -------------------------------------------------------------------------
    // Mode group
    // -------------------------------------------------------------------------
    // Clocked only on the edges where one of its registers changes. en_sync
    // is the second synchroniser stage of EN_IN. allow masks PRE and the word
    // line. It falls only on edges where both decodes stay as they are (the
    // counter holds in a walk, and keeps phase[4] high and the word line
    // decode low in the wake-up precharge), and rises only with phase[4] at
    // the start of the wake-up precharge. fast_cycle counts the step edges of
    // fast clocking modulo 4 from the first one of the walk, which came from
    // clk_div4, so it gives the prescaler state without sampling the
    // prescaler, whose outputs move with every fast step edge.

    state_t     state_next;
    logic [2:0] turns, turns_next;
    logic [1:0] fast_cycle_next;
    logic       en_next, quiet_next, busy_next, allow_next, ignore_next, fast_next;
    logic       mode_change;

    always_comb begin
        state_next  = state;
        en_next     = EN;
        quiet_next  = QUIET;
        busy_next   = BUSY;
        allow_next  = allow;
        ignore_next = ignore_start;
        fast_next   = fast_clock;
        turns_next  = turns;
        fast_cycle_next = walk_begins ? 2'd0 : fast_cycle + 2'(fast_clock);

        if (state != OFF && state != DRAIN && !en_sync) begin
            // Safe order: word line and precharge now, EN after the drain
            state_next  = DRAIN;
            busy_next   = 1'b0;
            allow_next  = 1'b0;
            ignore_next = 1'b1;
            turns_next  = '0;
        end else
            case (state)
                OFF:
                    if (en_sync) begin
                        // Wake in quiet mode, so the first precharge is a
                        // slow one whatever mode the last walk used.
                        state_next = SETTLE;
                        en_next    = 1'b1;
                        quiet_next = 1'b1;
                        turns_next = '0;
                    end
                SETTLE:
                    if (in_s4 && turns == 3'(SETTLE_TURNS)) begin
                        state_next = WAKE;
                        allow_next = 1'b1;
                    end else if (in_s9)
                        turns_next = turns + 3'd1;
                WAKE:
                    if (in_s9)
                        state_next = IDLE;
                IDLE:
                    if (walk_begins) begin
                        state_next  = WALK;
                        quiet_next  = start_quiet;
                        busy_next   = 1'b1;
                        ignore_next = 1'b1;
                        fast_next   = !start_quiet;
                    end
                WALK:
                    if (in_s9 && select[0]) begin
                        state_next  = IDLE;
                        busy_next   = 1'b0;
                        ignore_next = 1'b0;
                    end
                DRAIN:
                    // At least five quiet steps, which outlasts the slowest
                    // quiet edge
                    if (!fast_clock && in_s4 && turns != '0) begin
                        state_next  = OFF;
                        en_next     = 1'b0;
                        ignore_next = 1'b0;
                    end else if (!fast_clock && in_s9)
                        turns_next = 3'd1;
                default:
                    state_next = OFF;
            endcase

        // Prescaler state 11 falls on fast cycles 0 modulo 4
        if (fast_clock && state_next != WALK && fast_cycle == 2'd0)
            fast_next = 1'b0;
    end

    assign mode_change = en_meta != en_sync
                      || {state_next, en_next, quiet_next, busy_next, allow_next, ignore_next, fast_next, turns_next,
                          fast_cycle_next}
                      != {state, EN, QUIET, BUSY, allow, ignore_start, fast_clock, turns, fast_cycle};

    wolra_clkgate mode_gate (.CLK(step_clk), .GATE(mode_change || !RST_N), .GCLK(mode_clk));

    always_ff @(posedge mode_clk or negedge RST_N)
        if (!RST_N) begin
            state        <= OFF;
            en_sync      <= 1'b0;
            EN           <= 1'b0;
            QUIET        <= 1'b0;
            BUSY         <= 1'b0;
            allow        <= 1'b0;
            ignore_start <= 1'b0;
            fast_clock   <= 1'b0;
            turns        <= '0;
            fast_cycle   <= '0;
        end else begin
            state        <= state_next;
            en_sync      <= en_meta;
            EN           <= en_next;
            QUIET        <= quiet_next;
            BUSY         <= busy_next;
            allow        <= allow_next;
            ignore_start <= ignore_next;
            fast_clock   <= fast_next;
            turns        <= turns_next;
            fast_cycle   <= fast_cycle_next;
        end

    // -------------------------------------------------------------------------
    // Capture group
    // -------------------------------------------------------------------------
    // Clocked on the edge into S4 and to reload the word select. The select
    // moves on the falling edge of the same clock, after the word line has
    // dropped. captured is cleared outside S3 to S7, so that it is low when
    // the strobe window opens and a word without VALID gives no pulse.

    logic capture, reload, captured;

    assign capture = run && in_s3 && !fast_hold;
    assign reload  = !BUSY && select != 8'h01;

    wolra_clkgate capture_gate (.CLK(step_clk), .GATE(capture || reload || !RST_N), .GCLK(capture_clk));

    always_ff @(posedge capture_clk or negedge RST_N)
        if (!RST_N) begin
            DOUT  <= '0;
            WADDR <= '0;
        end else if (capture && VALID) begin
            DOUT  <= D;
            WADDR <= {|select[7:4], |{select[7:6], select[3:2]}, |{select[7], select[5], select[3], select[1]}};
        end

    always_ff @(posedge capture_clk or negedge phase[2])
        if (!phase[2]) captured <= 1'b0;
        else           captured <= capture && VALID;

    always_ff @(negedge capture_clk or negedge RST_N)
        if (!RST_N)    select <= 8'h01;
        else if (BUSY) select <= {select[6:0], select[7]};
        else           select <= 8'h01;

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------
    // In quiet mode the strobe is the second CLK cycle of S4, where the
    // prescaler is in state 10.

    assign PRE   = allow && phase[4];
    assign ARM   = allow && phase[0] && !phase[3];
    assign WL_EN = select & {8{ARM}};

    wolra_strobegate strobe_gate (.WINDOW(captured && in_s4), .BYPASS(fast_clock), .SLOW(clk_div4),
                                  .FAST_N(clk_div2_n), .PULSE(DSTB));

endmodule
