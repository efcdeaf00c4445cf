// =============================================================================
// seq_bench_tb.sv  Self-checking sequencer bench around the array model
// =============================================================================

`timescale 1ns/1ps

module seq_bench_tb;

    localparam realtime CYCLE     = 12.5;
    localparam realtime TOLERANCE = 0.5;
    localparam int      MISSING   = 3;

    // Row 0 is the lowest word, and no two rows are alike
    localparam logic [127:0] FUSE_MAP = {16'h7e81, 16'h6c93, 16'h5aa5, 16'h48b7,
                                         16'h36c9, 16'h24db, 16'h12ed, 16'h00ff};

    logic        clk = 1'b0, rst_n = 1'b0, en_in = 1'b0, quiet_in = 1'b0, start = 1'b0;
    logic [15:0] d;
    logic        valid;
    logic        en, quiet, pre, arm, dstb, busy, rderr;
    logic [7:0]  wl_en;
    logic [15:0] dout;
    logic [2:0]  waddr;

    wolra_seq dut (
        .CLK(clk), .RST_N(rst_n), .EN_IN(en_in), .QUIET_IN(quiet_in), .START(start),
        .D(d), .VALID(valid), .EN(en), .QUIET(quiet), .PRE(pre), .WL_EN(wl_en), .ARM(arm),
        .DOUT(dout), .DSTB(dstb), .WADDR(waddr), .BUSY(busy), .RDERR(rderr)
    );

    wolra_array #(.FUSE_MAP(FUSE_MAP)) array (
        .EN(en), .QUIET(quiet), .PRE(pre), .ARM(arm), .WL_EN(wl_en), .D(d), .VALID(valid)
    );

    always #(CYCLE / 2) clk = !clk;

    wire word_line = |wl_en;

    // -------------------------------------------------------------------------
    // Failure count
    // -------------------------------------------------------------------------

    int    failures = 0;
    string failed_checks[$];

    task automatic fail(input string check, input string detail);
        failures++;
        $display("FAIL %s: %s (at %.1f ns)", check, detail, $realtime);
        begin : listed
            foreach (failed_checks[index])
                if (failed_checks[index] == check) disable listed;
            failed_checks.push_back(check);
        end
    endtask

    function automatic bit near(input realtime value, input realtime expected);
        return value > expected - TOLERANCE && value < expected + TOLERANCE;
    endfunction

    // -------------------------------------------------------------------------
    // Event record
    // -------------------------------------------------------------------------

    // Icarus passes no queue to a function, so each kind of event has a
    // fixed row of times.

    typedef enum int {PRE_OFF, PRE_ON, ARM_RISE, ARM_FALL, WL_RISE, WL_FALL, DSTB_RISE, DSTB_FALL,
                      RDERR_RISE, VALID_RISE, STROBE, KINDS} kind_t;

    localparam int ROOM = 64;

    bit          recording = 1'b0;
    realtime     times[KINDS][ROOM];
    int          counts[KINDS];
    int          wl_row[ROOM], strobe_address[ROOM];
    logic [15:0] strobe_data[ROOM];
    logic        word_quiet[ROOM];
    int          walks_begun;

    task automatic clear_record;
        for (int kind = 0; kind < KINDS; kind++) counts[kind] = 0;
        walks_begun = 0;
    endtask

    task automatic note(input kind_t kind);
        if (recording && counts[kind] < ROOM) begin
            times[kind][counts[kind]] = $realtime;
            counts[kind]++;
        end
    endtask

    function automatic int row_of(input logic [7:0] lines);
        for (int row = 0; row < 8; row++)
            if (lines[row]) return row;
        return -1;
    endfunction

    always @(negedge pre)       note(PRE_OFF);
    always @(posedge pre)       note(PRE_ON);
    always @(posedge arm)       note(ARM_RISE);
    always @(negedge arm)       note(ARM_FALL);
    always @(negedge word_line) note(WL_FALL);
    always @(posedge dstb)      note(DSTB_RISE);
    always @(negedge dstb)      note(DSTB_FALL);
    always @(posedge rderr)     note(RDERR_RISE);
    always @(posedge valid)     note(VALID_RISE);
    always @(posedge busy)      if (recording) walks_begun++;

    // QUIET is read with each word line, a cycle or more after the walk's
    // first edge
    always @(posedge word_line) begin
        if (recording && counts[WL_RISE] < ROOM) begin
            wl_row[counts[WL_RISE]]     = row_of(wl_en);
            word_quiet[counts[WL_RISE]] = quiet;
        end
        note(WL_RISE);
    end

    // The SoC samples the word mid-cycle, half a cycle after the step edge
    always @(posedge clk)
        if (dstb) begin
            if (recording && counts[STROBE] < ROOM) begin
                strobe_address[counts[STROBE]] = waddr;
                strobe_data[counts[STROBE]]    = dout;
            end
            note(STROBE);
        end

    // Precharge and word line never overlap
    always @(pre or wl_en)
        if (rst_n && pre === 1'b1 && wl_en !== 8'h00)
            fail("precharge_wordline_overlap", $sformatf("PRE high with WL_EN %b", wl_en));

    // -------------------------------------------------------------------------
    // Stimulus helpers
    // -------------------------------------------------------------------------
    // The SoC moves START, QUIET_IN and EN_IN just after a rising CLK edge.

    task automatic soc_cycle;
        @(posedge clk) #1;
    endtask

    task automatic pulse_start;
        soc_cycle();
        start = 1'b1;
        soc_cycle();
        start = 1'b0;
    endtask

    // Waits for a level of BUSY, EN or PRE with a limit in CLK cycles, and
    // names the check that a time-out fails
    typedef enum int {BUSY_LINE, EN_LINE, PRE_LINE} line_t;

    function automatic logic line_level(input line_t line);
        case (line)
            BUSY_LINE: return busy;
            EN_LINE:   return en;
            default:   return pre;
        endcase
    endfunction

    task automatic wait_level(input line_t line, input logic level, input int cycles, input string check,
                              output bit reached);
        reached = 1'b0;
        for (int half_cycle = 0; half_cycle < 2 * cycles && !reached; half_cycle++) begin
            if (line_level(line) === level) reached = 1'b1;
            else @(posedge clk or negedge clk);
        end
        if (line_level(line) === level) reached = 1'b1;
        if (!reached) fail(check, $sformatf("time-out after %0d cycles", cycles));
    endtask

    // Wake-up from EN_IN rising: EN at once, the settling time, then a quiet
    // precharge before any word line
    task automatic wake(input string check);
        bit      reached;
        realtime en_time;

        soc_cycle();
        en_in = 1'b1;
        wait_level(EN_LINE, 1'b1, 40, check, reached);
        if (!reached) return;
        en_time = $realtime;
        wait_level(PRE_LINE, 1'b1, 400, check, reached);
        if (!reached) return;
        if (quiet !== 1'b1) fail(check, "wake-up precharge not in quiet mode");
        if ($realtime - en_time < 2000.0)
            fail(check, $sformatf("precharge %.1f ns after EN, settling takes 2000 ns", $realtime - en_time));
        if (wl_en !== 8'h00 || busy !== 1'b0 || dstb !== 1'b0 || rderr !== 1'b0)
            fail(check, $sformatf("WL_EN %b BUSY %b DSTB %b RDERR %b at the wake-up precharge",
                                  wl_en, busy, dstb, rderr));
        repeat (80) soc_cycle();
    endtask

    // -------------------------------------------------------------------------
    // Walk and its checks
    // -------------------------------------------------------------------------
    // Offsets from precharge off, in CLK cycles, from the phase table: word
    // line on, DSTB, precharge on, ARM off, next word.

    function automatic realtime offset(input logic mode, input int event_index);
        int fast_cycles[5]  = '{1, 5, 6, 7, 8};
        int quiet_cycles[5] = '{4, 17, 20, 28, 40};
        return CYCLE * (mode ? quiet_cycles[event_index] : fast_cycles[event_index]);
    endfunction

    // First event of a kind inside a word's window, and their number
    function automatic int find(input kind_t kind, input realtime opens, input realtime closes);
        for (int index = 0; index < counts[kind]; index++)
            if (times[kind][index] > opens - TOLERANCE && times[kind][index] < closes - TOLERANCE) return index;
        return -1;
    endfunction

    function automatic int count_in(input kind_t kind, input realtime opens, input realtime closes);
        int found = 0;
        for (int index = 0; index < counts[kind]; index++)
            if (times[kind][index] > opens - TOLERANCE && times[kind][index] < closes - TOLERANCE) found++;
        return found;
    endfunction

    // One walk from START to BUSY falling, with a limit, recorded
    task automatic walk(input logic mode, output bit finished);
        bit reached;

        clear_record();
        recording = 1'b1;
        soc_cycle();
        quiet_in = mode;
        pulse_start();
        wait_level(BUSY_LINE, 1'b1, 20, "walk_start", reached);
        finished = 1'b0;
        if (reached) begin
            wait_level(BUSY_LINE, 1'b0, 8 * 48, "walk_end", reached);
            finished = reached;
        end
        repeat (8) soc_cycle();
        recording = 1'b0;
    endtask

    // Phase table, DSTB, data, fast latency and read error of the recorded
    // walk. missing is the word whose VALID never came, or -1.
    task automatic check_walk(input logic mode, input int missing, input string label);
        realtime period = offset(mode, 4);
        int      expected_strobes = missing < 0 ? 8 : 7;

        if (counts[PRE_OFF] != 8)
            fail("phase_table", $sformatf("%s: precharge turned off %0d times, 8 expected", label,
                                          counts[PRE_OFF]));

        for (int word = 0; word < counts[PRE_OFF] && word < 8; word++) begin
            realtime begins = times[PRE_OFF][word];
            realtime ends   = begins + period;
            int      rise   = find(WL_RISE, begins, ends);
            int      strobe = find(DSTB_RISE, begins, ends);
            int      on     = find(PRE_ON, begins, ends);
            int      disarm = find(ARM_FALL, begins, ends);
            int      arming = find(ARM_RISE, begins, ends);

            if (word < counts[PRE_OFF] - 1 && !near(times[PRE_OFF][word + 1] - begins, period))
                fail("phase_table", $sformatf("%s word %0d: next word after %.1f ns, %.1f expected", label, word,
                                              times[PRE_OFF][word + 1] - begins, period));
            if (arming < 0 || !near(times[ARM_RISE][arming], begins))
                fail("phase_table", $sformatf("%s word %0d: ARM not set as precharge turns off", label, word));
            if (rise < 0 || !near(times[WL_RISE][rise] - begins, offset(mode, 0)))
                fail("phase_table", $sformatf("%s word %0d: word line does not rise %.1f ns after precharge off",
                                              label, word, offset(mode, 0)));
            else if (wl_row[rise] != word)
                fail("phase_table", $sformatf("%s word %0d: word line %0d raised", label, word, wl_row[rise]));
            if (rise >= 0 && word_quiet[rise] !== mode)
                fail("quiet_taken_at_start", $sformatf("%s word %0d: QUIET %b", label, word, word_quiet[rise]));
            if (on < 0 || !near(times[PRE_ON][on] - begins, offset(mode, 2)))
                fail("phase_table", $sformatf("%s word %0d: precharge not on %.1f ns after it turned off",
                                              label, word, offset(mode, 2)));
            if (disarm < 0 || !near(times[ARM_FALL][disarm] - begins, offset(mode, 3)))
                fail("phase_table", $sformatf("%s word %0d: ARM not cleared %.1f ns after precharge off",
                                              label, word, offset(mode, 3)));
            if (count_in(WL_RISE, begins, ends) != 1 || count_in(WL_FALL, begins, ends) != 1)
                fail("phase_table", $sformatf("%s word %0d: %0d word line rises and %0d falls, 1 expected", label,
                                              word, count_in(WL_RISE, begins, ends), count_in(WL_FALL, begins, ends)));

            // Without VALID the word line stays up until the capture step,
            // which begins a cycle before the quiet DSTB
            if (word == missing) begin
                realtime capture = offset(mode, 1) - (mode ? CYCLE : 0.0);
                int      drop    = find(WL_FALL, begins, ends);

                if (strobe >= 0)
                    fail("unread_word", $sformatf("%s word %0d: DSTB for a word without VALID", label, word));
                if (drop < 0 || !near(times[WL_FALL][drop] - begins, capture))
                    fail("unread_word", $sformatf("%s word %0d: word line not dropped at the capture step", label,
                                                  word));
                if (counts[RDERR_RISE] != 1 || !near(times[RDERR_RISE][0] - begins, capture))
                    fail("unread_word", $sformatf("%s word %0d: RDERR rose %0d times, not on the capture step",
                                                  label, word, counts[RDERR_RISE]));
                continue;
            end

            // The word line drops as VALID rises
            begin
                int fired = find(VALID_RISE, begins, ends);
                int drop  = find(WL_FALL, begins, ends);

                if (fired < 0 || drop < 0 || times[WL_FALL][drop] - times[VALID_RISE][fired] > 1.0
                    || times[WL_FALL][drop] < times[VALID_RISE][fired])
                    fail("wordline_drop_at_valid", $sformatf("%s word %0d: word line not dropped at VALID",
                                                             label, word));
            end

            if (strobe < 0 || !near(times[DSTB_RISE][strobe] - begins, offset(mode, 1))) begin
                fail("dstb_one_cycle_a_word", $sformatf("%s word %0d: no DSTB %.1f ns after precharge off", label,
                                                        word, offset(mode, 1)));
                continue;
            end
            if (strobe >= counts[DSTB_FALL] || !near(times[DSTB_FALL][strobe] - times[DSTB_RISE][strobe], CYCLE))
                fail("dstb_one_cycle_a_word", $sformatf("%s word %0d: DSTB not one CLK cycle long", label, word));
            if (!mode && rise >= 0 && times[DSTB_RISE][strobe] - times[WL_RISE][rise] > 50.0 + TOLERANCE)
                fail("fast_wl_to_dstb", $sformatf("%s word %0d: DSTB %.1f ns after WL_EN", label, word,
                                                  times[DSTB_RISE][strobe] - times[WL_RISE][rise]));
        end

        // The SoC's samples: one a word, in order, each with its own data
        if (counts[STROBE] != expected_strobes || counts[DSTB_RISE] != expected_strobes)
            fail("dstb_eight_a_walk", $sformatf("%s: DSTB high for %0d CLK cycles in %0d pulses, %0d expected",
                                                label, counts[STROBE], counts[DSTB_RISE], expected_strobes));
        for (int index = 0; index < counts[STROBE] && index < ROOM; index++) begin
            int word = missing >= 0 && index >= missing ? index + 1 : index;

            if (strobe_address[index] != word || strobe_data[index] !== FUSE_MAP[16 * (word % 8) +: 16])
                fail("word_data", $sformatf("%s strobe %0d: word %0d data %h, word %0d data %h expected", label,
                                            index, strobe_address[index], strobe_data[index], word,
                                            FUSE_MAP[16 * (word % 8) +: 16]));
        end

        if (missing < 0 && (rderr !== 1'b0 || counts[RDERR_RISE] != 0))
            fail("unread_word", $sformatf("%s: RDERR set in a walk where every word fired", label));
        if (missing >= 0 && rderr !== 1'b1)
            fail("unread_word", $sformatf("%s: RDERR low at the end of a walk with an unread word", label));
    endtask

    task automatic good_walk(input logic mode, input string label);
        bit finished;

        walk(mode, finished);
        if (finished) check_walk(mode, -1, label);
    endtask

    // START during a walk is ignored
    task automatic start_during_walk(input logic mode);
        string label = mode ? "quiet" : "fast";

        clear_record();
        recording = 1'b1;
        soc_cycle();
        quiet_in = mode;
        pulse_start();
        wait (busy);
        repeat (mode ? 100 : 20) soc_cycle();
        pulse_start();
        wait (!busy);
        repeat (mode ? 200 : 40) soc_cycle();
        recording = 1'b0;
        if (walks_begun != 1 || counts[STROBE] != 8)
            fail("start_during_walk", $sformatf("%s: %0d walks and %0d DSTB cycles, 1 and 8 expected", label,
                                                walks_begun, counts[STROBE]));
    endtask

    // QUIET_IN moved during a walk takes effect at the next walk
    task automatic quiet_during_walk(input logic mode);
        bit    finished;
        string label = mode ? "quiet" : "fast";

        clear_record();
        recording = 1'b1;
        soc_cycle();
        quiet_in = mode;
        pulse_start();
        wait (busy);
        repeat (mode ? 60 : 12) soc_cycle();
        quiet_in = !mode;
        wait (!busy);
        repeat (8) soc_cycle();
        recording = 1'b0;
        check_walk(mode, -1, {label, " walk with QUIET_IN moved"});

        // QUIET_IN is left as moved
        clear_record();
        recording = 1'b1;
        pulse_start();
        wait (busy);
        wait (!busy);
        repeat (8) soc_cycle();
        recording = 1'b0;
        if (quiet !== !mode)
            fail("quiet_taken_at_start", $sformatf("%s: the next walk ran with QUIET %b", label, quiet));
        check_walk(!mode, -1, {label, " walk after QUIET_IN moved"});
    endtask

    // A word whose VALID never comes: no DSTB for it, RDERR from its capture
    // step on, kept through an ignored START and cleared by the next one
    task automatic unread_word(input logic mode);
        bit      finished;
        string   label = mode ? "quiet" : "fast";
        realtime start_time;

        array.missing = MISSING;
        fork
            walk(mode, finished);
            begin
                for (int cycle = 0; cycle < 8 * 48 && rderr !== 1'b1; cycle++) soc_cycle();
                repeat (mode ? 40 : 8) soc_cycle();
                pulse_start();
            end
        join
        array.missing = -1;
        if (finished) check_walk(mode, MISSING, {label, " walk without VALID for one word"});

        repeat (mode ? 400 : 100) soc_cycle();
        if (rderr !== 1'b1)
            fail("unread_word", $sformatf("%s: RDERR did not hold until the next START", label));

        soc_cycle();
        quiet_in = mode;
        start = 1'b1;
        start_time = $realtime;
        soc_cycle();
        start = 1'b0;
        if (rderr !== 1'b0)
            fail("unread_word", $sformatf("%s: RDERR still set a cycle after START", label));
        wait (!busy);
        wait (busy);
        wait (!busy);
        if (rderr !== 1'b0)
            fail("unread_word", $sformatf("%s: RDERR set after a walk where every word fired", label));
        repeat (8) soc_cycle();
    endtask

    // EN_IN falling mid-word: word line and precharge first, EN a wait later
    task automatic abort_walk(input logic mode);
        bit      reached;
        string   label = mode ? "quiet" : "fast";
        realtime abort_time, drop_time;

        soc_cycle();
        quiet_in = mode;
        pulse_start();
        wait (busy);
        wait (wl_en[2]);
        soc_cycle();
        en_in = 1'b0;
        abort_time = $realtime;
        wait_level(BUSY_LINE, 1'b0, 20, "abort_order", reached);
        fork
            wait (wl_en === 8'h00 && pre === 1'b0);
            #400;
        join_any
        disable fork;
        drop_time = $realtime;
        if (wl_en !== 8'h00 || pre !== 1'b0)
            fail("abort_order", $sformatf("%s: WL_EN %b PRE %b 400 ns after EN_IN fell", label, wl_en, pre));
        if (en !== 1'b1)
            fail("abort_order", $sformatf("%s: EN fell with the word line or precharge", label));
        fork
            begin
                @(negedge en);
                if ($realtime - drop_time < 200.0)
                    fail("abort_order", $sformatf("%s: EN fell %.1f ns after WL_EN and PRE", label,
                                                  $realtime - drop_time));
            end
            begin
                @(posedge word_line or posedge pre or posedge dstb);
                fail("abort_order", $sformatf("%s: WL_EN, PRE or DSTB rose while draining", label));
            end
            begin
                #2000;
                fail("abort_order", $sformatf("%s: EN still high 2000 ns after EN_IN fell", label));
            end
        join_any
        disable fork;
        repeat (20) soc_cycle();

        // Wake-up after the abort
        wake({"wake_after_abort_", label});
        good_walk(mode, {label, " walk after the abort"});
    endtask

    // Reset mid-walk: every output at its reset value at once, then a clean
    // wake-up and walk after release
    task automatic reset_mid_walk(input logic mode);
        string label = mode ? "quiet" : "fast";

        soc_cycle();
        quiet_in = mode;
        pulse_start();
        wait (busy);
        wait (wl_en[4]);
        #3 rst_n = 1'b0;
        #0.1;
        if ({en, quiet, pre, wl_en, arm, dstb, busy, rderr} !== '0 || dout !== '0 || waddr !== '0)
            fail("reset_mid_walk", $sformatf("%s: outputs %b %h %0d in reset", label,
                                             {en, quiet, pre, wl_en, arm, dstb, busy, rderr}, dout, waddr));
        repeat (10) soc_cycle();
        if ({en, pre, wl_en, dstb, busy} !== '0)
            fail("reset_mid_walk", $sformatf("%s: outputs moved in reset", label));
        en_in = 1'b0;
        #3.3 rst_n = 1'b1;
        repeat (4) soc_cycle();
        wake({"reset_mid_walk_", label});
        good_walk(mode, {label, " walk after reset"});
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        fork
            begin
                #40 rst_n = 1'b1;
                repeat (4) soc_cycle();
                wake("wake_quiet");

                for (int mode = 1; mode >= 0; mode--) begin
                    good_walk(mode[0], mode ? "quiet" : "fast");
                    start_during_walk(mode[0]);
                    quiet_during_walk(mode[0]);
                    unread_word(mode[0]);
                    abort_walk(mode[0]);
                    reset_mid_walk(mode[0]);
                end
                good_walk(1'b1, "quiet after every case");
            end
            begin
                #2ms;
                fail("watchdog", "the sequence did not end");
            end
        join_any
        disable fork;

        foreach (failed_checks[index]) $display("failed check: %s", failed_checks[index]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
