// =============================================================================
// wolra_seq.sv  WOLRA read sequencer
// =============================================================================

module wolra_seq #(
    parameter int SETTLE_STEPS = 40,  // 2 us of 50 ns steps
    parameter int WAKE_STEPS   = 6,   // quiet precharge after power-up
    parameter int DRAIN_STEPS  = 4    // 200 ns for the slowest quiet edge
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
    // Phase tables
    // -------------------------------------------------------------------------

    localparam logic [3:0] FAST_CAPTURE  = 4'd5;
    localparam logic [3:0] FAST_LAST     = 4'd7;
    localparam logic [3:0] QUIET_CAPTURE = 4'd4;
    localparam logic [3:0] QUIET_LAST    = 4'd9;

    typedef enum logic [2:0] {OFF, SETTLE, WAKE, IDLE, WALK, DRAIN} state_t;

    state_t      state;
    logic [5:0]  count;
    logic [3:0]  step;
    logic [2:0]  word;
    logic        en_meta, en_sync;
    logic [1:0]  prescale;
    logic        tick;
    logic        gclk;
    logic        start_pending;
    logic        walk_begins;
    logic        capture_next;

    wire [3:0] capture_step = QUIET ? QUIET_CAPTURE : FAST_CAPTURE;
    wire [3:0] last_step    = QUIET ? QUIET_LAST : FAST_LAST;

    // -------------------------------------------------------------------------
    // Free-running domain
    // -------------------------------------------------------------------------
    // Only the prescaler, the enable synchroniser, START and DSTB run on the
    // ungated clock. START is held here until the walk takes it, because in
    // quiet mode a one-cycle pulse would fall between gated edges.

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            en_meta  <= 1'b0;
            en_sync  <= 1'b0;
            prescale <= 2'd0;
        end else begin
            en_meta  <= EN_IN;
            en_sync  <= en_meta;
            prescale <= prescale + 2'd1;
        end

    assign tick        = !QUIET || prescale == 2'd3;
    assign walk_begins = tick && state == IDLE && start_pending && en_sync;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N)
            start_pending <= 1'b0;
        else if (walk_begins || (tick && state == DRAIN))
            start_pending <= 1'b0;
        else if (START && state != WALK && state != DRAIN)
            start_pending <= 1'b1;

    // DSTB rises on the capture edge and lasts one CLK cycle in both modes.
    assign capture_next = tick && state == WALK && step == capture_step - 4'd1 && VALID && en_sync;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) DSTB <= 1'b0;
        else        DSTB <= capture_next;

    // -------------------------------------------------------------------------
    // Clock gate
    // -------------------------------------------------------------------------

    wolra_clkgate clock_gate (.CLK(CLK), .GATE(tick), .GCLK(gclk));

    // -------------------------------------------------------------------------
    // Gated domain
    // -------------------------------------------------------------------------

    always_ff @(posedge gclk or negedge RST_N)
        if (!RST_N) begin
            state <= OFF;
            count <= '0;
            step  <= '0;
            word  <= '0;
            EN    <= 1'b0;
            QUIET <= 1'b0;
            PRE   <= 1'b0;
            WL_EN <= '0;
            ARM   <= 1'b0;
            DOUT  <= '0;
            WADDR <= '0;
            BUSY  <= 1'b0;
        end else if (!en_sync && state != OFF) begin
            // Safe order: word line and precharge first, EN after the slowest
            // quiet edge has finished.
            WL_EN <= '0;
            ARM   <= 1'b0;
            PRE   <= 1'b0;
            BUSY  <= 1'b0;
            if (state != DRAIN) begin
                state <= DRAIN;
                count <= '0;
            end else if (count == 6'(QUIET ? DRAIN_STEPS - 1 : 4 * DRAIN_STEPS - 1)) begin
                state <= OFF;
                EN    <= 1'b0;
            end else
                count <= count + 6'd1;
        end else
            case (state)
                OFF:
                    if (en_sync) begin
                        // Wake in quiet mode, so the first precharge is a
                        // slow one whatever mode the last walk used.
                        state <= SETTLE;
                        EN    <= 1'b1;
                        QUIET <= 1'b1;
                        count <= '0;
                    end
                SETTLE:
                    if (count == 6'(SETTLE_STEPS - 1)) begin
                        state <= WAKE;
                        PRE   <= 1'b1;
                        count <= '0;
                    end else
                        count <= count + 6'd1;
                WAKE:
                    if (count == 6'(WAKE_STEPS - 1))
                        state <= IDLE;
                    else
                        count <= count + 6'd1;
                IDLE:
                    if (start_pending) begin
                        state <= WALK;
                        QUIET <= QUIET_IN;
                        BUSY  <= 1'b1;
                        PRE   <= 1'b0;
                        step  <= '0;
                        word  <= '0;
                    end
                WALK: begin
                    if (step == 4'd0) begin
                        WL_EN[word] <= 1'b1;
                        ARM         <= 1'b1;
                    end
                    if (step == capture_step - 4'd1) begin
                        if (VALID) begin
                            DOUT  <= D;
                            WADDR <= word;
                        end
                        WL_EN <= '0;
                        ARM   <= 1'b0;
                    end
                    if (step == capture_step)
                        PRE <= 1'b1;
                    if (step == last_step) begin
                        step <= '0;
                        word <= word + 3'd1;
                        if (word == 3'd7) begin
                            state <= IDLE;
                            BUSY  <= 1'b0;
                        end else
                            PRE <= 1'b0;
                    end else
                        step <= step + 4'd1;
                end
                default:
                    state <= OFF;
            endcase

endmodule
