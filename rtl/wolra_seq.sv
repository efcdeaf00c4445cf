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
    output logic        BUSY,
    output logic        RDERR
);

    // -------------------------------------------------------------------------
    // Phase table
    // -------------------------------------------------------------------------
    // A word is two halves of five steps. count is a three-bit twisted ring on
    // the step clock that skips 100, and half toggles when count[1] falls,
    // which it does only as count wraps from 110 to 000:
    //
    //   state   half  count   quiet step   fast cycle
    //   S0      0     000     0            0            precharge off
    //   S1      0     001     1            1            word line on
    //   S2      0     011     2            2
    //   S3      0     111     3            3, 4         held two cycles in fast mode
    //   S4      0     110     4            5            capture, strobe, word line off
    //                                                   (earlier, at VALID)
    //   S5      1     000     5            6            precharge on
    //   S6      1     001     6            -            skipped in fast mode
    //   S7      1     011     7            -            ARM off, skipped in fast mode
    //   S8      1     111     8            -            skipped in fast mode
    //   S9      1     110     9            7            rest state between walks
    //                                                   (ARM off in fast mode)
    //
    // The word line decode is count[0] in the first half, the precharge
    // decode is half, and ARM is off only where half and count[1] are both
    // set. None of these bits moves at the wrap, and half moves only after
    // it, so the outputs cannot glitch. The fast jump from S5 to S9 and the
    // abort jump from S5 to S8 only raise count bits, so half keeps its value.
    // While PRE and the word line are masked, the counter also times settling
    // (whole turns from S5), the wake-up precharge (S5 to S9) and the drain.

    localparam logic [2:0] FIRST = 3'b000;
    localparam logic [2:0] THIRD = 3'b111;
    localparam logic [2:0] LAST  = 3'b110;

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

    logic [2:0] count, count_next;
    logic       half, half_n;
    logic [2:0] word;
    logic [1:0] fast_cycle;
    logic       en_meta, en_sync;
    logic       allow, ignore_start, start_seen, start_quiet;
    state_t     state;

    wire at_last = count[1] && !count[0];
    wire in_s3   = !half && count[2] && count[0];
    wire in_s4   = !half && at_last;
    wire in_s5   = half && !count[1] && !count[0];
    wire in_s9   = half && at_last;

    wire run         = state == WALK && en_sync;
    wire walk_begins = state == IDLE && start_seen && en_sync && !fast_clock;
    wire walk_done   = in_s9 && word == '0;
    wire fast_hold   = fast_clock && in_s3 && fast_cycle == 2'd3;

    always_comb begin
        logic advance;

        advance = walk_begins
               || (run && !walk_done)
               || state == SETTLE
               || (state == WAKE && !in_s9)
               || (state == DRAIN && !fast_clock);

        if (state == OFF)
            count_next = FIRST;
        else if (state == WALK && !en_sync && fast_clock && in_s5)
            // Abort in fast cycle 6: the drain runs on from S8, one step
            // ahead of the S9 of cycle 7, as in the fast order
            count_next = THIRD;
        else if (!advance || (run && fast_hold))
            count_next = count;
        else if (run && fast_clock && in_s5)
            count_next = LAST;
        else if (at_last)
            count_next = FIRST;
        else
            count_next = {count[1:0], !count[2]};
    end

    always_ff @(posedge step_clk or negedge RST_N)
        if (!RST_N) begin
            count   <= FIRST;
            en_meta <= 1'b0;
        end else begin
            count   <= count_next;
            en_meta <= EN_IN;
        end

    // The reset state is S5, so half comes from the toggle's inverted output
    wolra_toggle #(.FALLING(1'b1)) half_toggle (.CLK(count[1]), .RST_N, .Q(half_n), .QN(half));

    // Word count
    // It moves as half rises, after the word line has dropped. BUSY never
    // changes on a step edge that raises half.
    always_ff @(posedge half or negedge RST_N)
        if (!RST_N)    word <= '0;
        else if (BUSY) word <= word + 3'd1;
        else           word <= '0;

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
    // counter holds in a walk or jumps within the second half, and keeps half
    // high and the word line decode low in the wake-up precharge), and rises
    // only with half at the start of the wake-up precharge. fast_cycle counts
    // the step edges of fast clocking modulo 4 from the first one of the walk,
    // which came from clk_div4, so it gives the prescaler state without
    // sampling the prescaler, whose outputs move with every fast step edge.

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
                    if (walk_done) begin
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

    // The gate opens on every step edge where a register of the group can
    // change, which is a few more edges than those where one does. It reads
    // the state and the two counter decodes only, so that the logic behind
    // it does not follow every counter bit as a comparison of the next state
    // with the present one would.
    assign mode_change = en_meta != en_sync
                      || fast_clock
                      || (state == OFF && en_sync)
                      || (state != OFF && state != DRAIN && !en_sync)
                      || (state == IDLE && start_seen)
                      || (state == WALK && walk_done)
                      || ((state == SETTLE || state == WAKE || state == DRAIN) && (in_s4 || in_s9));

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
    // Clocked once a word, as S4 begins, and only when the latches have
    // fired. The S4 decode is a clock of its own, so the group puts no load
    // on the step clock. BUSY stands for run there: it never changes on an
    // edge into S4, and run differs from it only while the counter holds.
    // In reset the step clock stands in for the decode, so that the group
    // sees edges while it is held.
    //
    // captured is cleared outside S2 to S4, so that it is low when the strobe
    // window opens on a word without VALID. It is also cleared as BUSY falls,
    // because an abort can hold the counter in S4, and DSTB must still come
    // once.

    logic s4_clock, captured;

    wolra_phaseclock capture_phase (.HALF(half), .COUNT(count[1:0]), .STEP(step_clk), .RST_N,
                                    .CLK(s4_clock));

    wolra_clkgate capture_gate (.CLK(s4_clock), .GATE((BUSY && VALID) || !RST_N), .GCLK(capture_clk));

    always_ff @(posedge capture_clk or negedge RST_N)
        if (!RST_N) begin
            DOUT  <= '0;
            WADDR <= '0;
        end else begin
            DOUT  <= D;
            WADDR <= word;
        end

    wire window_clear = half || !count[1] || !BUSY;

    always_ff @(posedge capture_clk or posedge window_clear)
        if (window_clear) captured <= 1'b0;
        else              captured <= 1'b1;

    // -------------------------------------------------------------------------
    // Read error
    // -------------------------------------------------------------------------
    // A word whose latches never fired gets no DSTB, and DOUT and WADDR keep
    // the last word read. RDERR is set on its capture edge instead and holds
    // until the flag of an accepted START clears it. START during a walk or
    // a drain is ignored and leaves RDERR set.

    logic error_clk;

    wolra_clkgate error_gate (.CLK(s4_clock), .GATE((BUSY && !VALID) || !RST_N), .GCLK(error_clk));

    wire error_clear = start_seen || !RST_N;

    always_ff @(posedge error_clk or posedge error_clear)
        if (error_clear) RDERR <= 1'b0;
        else             RDERR <= 1'b1;

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------
    // In quiet mode the strobe is the second CLK cycle of S4, where the
    // prescaler is in state 10.

    // ARM stays up from S0 into the precharge half. When it falls, each
    // latch's pass pair closes onto its bitline while the tail is still on.
    // Onto a discharged bitline that turns the input pair fully on in all 16
    // latches at once (1.8 mA for 1 ns, 50 mV on the quiet VSS), so ARM falls
    // only once the bitlines are recharged, 100 ns into a quiet precharge.

    wire word_window = allow && !half && count[0];

    assign PRE = allow && half;
    assign ARM = allow && !(half && count[1]);

    // The word line drops as soon as VALID says that the latches have fired
    // and hold their data, so its driver stops pulling it up to the full
    // supply for the rest of the word; the bitlines, which collapse around
    // the decision, still recharge nearly in full. Without VALID it stays up
    // until the capture step. fired is set only while ARM is high and
    // cleared while it is low, and VALID falls only after ARM, so wl_arm
    // rises with the word window and falls once, without a glitch.
    logic fired, wl_arm;

    wolra_flag fired_flag (.SET(VALID && ARM), .CLEAR(!ARM), .Q(fired));

    assign wl_arm = word_window && !fired;

    wolra_wordline word_line (.WORD(word), .ARM(wl_arm), .WL_EN);

    wolra_strobegate strobe_gate (.WINDOW(captured && in_s4), .BYPASS(fast_clock), .SLOW(clk_div4),
                                  .FAST_N(clk_div2_n), .PULSE(DSTB));

endmodule
