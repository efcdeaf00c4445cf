// =============================================================================
// start_strobe_tb.sv  START, DSTB, word order, clocks and power-down order
// =============================================================================

`timescale 1ns/1ps

module start_strobe_tb;

    logic        clk = 1'b0, rst_n = 1'b0, en_in = 1'b0, quiet_in = 1'b0, start = 1'b0;
    logic [15:0] d = 16'h5a5a;
    logic        valid = 1'b0, fire = 1'b1;
    logic        en, quiet, pre, arm, dstb, busy, rderr;
    logic [7:0]  wl_en;
    logic [15:0] dout;
    logic [2:0]  waddr;
    int          checks = 0, failures = 0;
    int          strobe_cycles, walks;
    int          select_changes = 0, select_hazards = 0;
    int          captures, strobes, order_errors = 0, overlaps = 0;
    realtime     last_step = 0, shortest_step = 1e9, drop_time = 0;
    int          wl_pulses, wl_held = 0, wl_cut_early = 0;
    realtime     wl_rise = 0.0;

    wolra_seq #(.SETTLE_STEPS(4)) dut (
        .CLK(clk), .RST_N(rst_n), .EN_IN(en_in), .QUIET_IN(quiet_in), .START(start),
        .D(d), .VALID(valid), .EN(en), .QUIET(quiet), .PRE(pre), .WL_EN(wl_en), .ARM(arm),
        .DOUT(dout), .DSTB(dstb), .WADDR(waddr), .BUSY(busy), .RDERR(rderr)
    );

    always #6.25 clk = !clk;

    always @(posedge clk)
        if (dstb) strobe_cycles++;

    always @(posedge busy) walks++;

    // Words of a walk come out in order, each with its own data
    always @(posedge busy) begin
        captures = 0;
        strobes  = 0;
    end

    always @(posedge dut.capture_clk)
        if (rst_n) captures++;

    always @(posedge dstb) begin
        if (busy && (waddr !== 3'(strobes) || dout !== d)) order_errors++;
        strobes++;
    end

    // Array model: the latches fire 4 ns after the word line rises, in both
    // modes, unless fire is low, and VALID falls 2 ns after ARM, as in the
    // read bench
    always @(posedge (|wl_en))
        if (fire) begin
            #4;
            if (arm) valid = 1'b1;
        end

    always @(negedge arm) #2 valid = 1'b0;

    // The word line rises once a word and drops at VALID; without VALID it
    // stays up until the capture step, three quiet steps after it rose
    always @(posedge (|wl_en)) begin
        wl_pulses++;
        wl_rise = $realtime;
    end

    always @(negedge (|wl_en))
        if (rst_n && !fire && $realtime - wl_rise < 149.0) wl_cut_early++;

    always @(posedge valid)
        if (arm) begin
            #0.01;
            if (wl_en != 8'h00) wl_held++;
        end


    // Precharge and word line never overlap
    always @(wl_en or pre)
        if (rst_n && pre && wl_en != 8'h00) overlaps++;

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------
    // The step clock select may move only while CLK and clk_div4_n are both
    // low, and no two step edges may come closer than one CLK period.

    // The inputs are read once the prescaler has settled in the same time
    // step, since in hardware it moves a few gate delays after the select.
    always @(dut.fast_clock)
        if (rst_n && $time > 0) begin
            select_changes++;
            #0.001;
            if (clk !== 1'b0 || dut.clk_div4 !== 1'b1) select_hazards++;
        end

    always @(posedge dut.step_clk)
        if (rst_n) begin
            if (last_step > 0 && $realtime - last_step < shortest_step) shortest_step = $realtime - last_step;
            last_step = $realtime;
        end

    always @(wl_en or pre)
        if (wl_en == 8'h00 && !pre) drop_time = $realtime;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            $display("FAIL %s", what);
            failures++;
        end
    endtask

    task automatic pulse_start;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    task automatic wait_walk;
        fork
            begin
                wait (busy);
                wait (!busy);
            end
            begin
                repeat (1000) @(posedge clk);
            end
        join_any
        disable fork;
        repeat (8) @(posedge clk);
    endtask

    // One walk from a one-cycle START, checked for one DSTB cycle and one
    // capture clock edge a word
    task automatic walk(input logic mode, input int phase);
        quiet_in = mode;
        repeat (phase) @(negedge clk);
        strobe_cycles = 0;
        wl_pulses = 0;
        pulse_start();
        wait_walk();
        check(wl_pulses == 8, $sformatf("quiet=%0b phase=%0d: %0d word line pulses, 8 expected",
                                        mode, phase, wl_pulses));
        check(strobe_cycles == 8, $sformatf("quiet=%0b phase=%0d: DSTB high for %0d CLK cycles, 8 expected",
                                            mode, phase, strobe_cycles));
        check(captures == 8, $sformatf("quiet=%0b phase=%0d: %0d capture edges, 8 expected",
                                       mode, phase, captures));
    endtask

    // EN_IN falls two step edges before S4 ends (in S2 of a quiet walk, in
    // the first cycle of S3 of a fast one), so that the abort holds the
    // counter in S4 after its capture edge: DSTB must still come for one
    // CLK cycle only
    task automatic abort_in_s4(input logic mode);
        quiet_in = mode;
        pulse_start();
        wait (busy);
        wait (!dut.half && (mode ? dut.count == 3'b011 : dut.count == 3'b111 && dut.fast_cycle == 2'd3));
        @(posedge clk) en_in = 1'b0;
        strobe_cycles = 0;
        @(negedge en);
        check(strobe_cycles == 1, $sformatf("quiet=%0b abort held in S4: DSTB high for %0d CLK cycles, 1 expected",
                                            mode, strobe_cycles));
        repeat (20) @(posedge clk);
        en_in = 1'b1;
        wait (pre);
        repeat (40) @(posedge clk);
    endtask

    initial begin
        #20 rst_n = 1'b1;
        #20 en_in = 1'b1;
        wait (pre);
        repeat (40) @(posedge clk);

        // A quiet walk leaves the prescaler running alone; START then comes
        // in each of the four prescaler phases, in both modes.
        walk(1'b1, 0);
        for (int phase = 0; phase < 4; phase++) walk(1'b1, phase);
        for (int phase = 0; phase < 4; phase++) walk(1'b0, phase);
        walk(1'b1, 1);
        for (int phase = 0; phase < 4; phase++) walk(1'b0, phase);

        // A quiet walk whose latches never fire keeps each word line up
        // until the capture step, and gives no strobe
        fire = 1'b0;
        quiet_in = 1'b1;
        strobe_cycles = 0;
        wl_pulses = 0;
        pulse_start();
        wait_walk();
        fire = 1'b1;
        check(wl_pulses == 8 && wl_cut_early == 0 && strobe_cycles == 0,
              $sformatf("walk without VALID: %0d word line pulses, %0d cut before the capture step, %0d DSTB cycles",
                        wl_pulses, wl_cut_early, strobe_cycles));

        // START during a walk is ignored
        walks = 0;
        quiet_in = 1'b1;
        pulse_start();
        wait (busy);
        repeat (100) @(posedge clk);
        pulse_start();
        wait_walk();
        repeat (40) @(posedge clk);
        check(walks == 1, $sformatf("START during a walk gave %0d walks, 1 expected", walks));

        // QUIET_IN counts as it was at START, even if it moves a cycle later
        quiet_in = 1'b1;
        strobe_cycles = 0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) begin
            start    = 1'b0;
            quiet_in = 1'b0;
        end
        wait (busy);
        check(quiet === 1'b1, "QUIET_IN was not taken at START");
        wait_walk();

        // EN_IN falling in a fast walk: word line and precharge drop first,
        // EN at least 200 ns later
        quiet_in = 1'b0;
        pulse_start();
        wait (busy);
        repeat (20) @(posedge clk);
        en_in = 1'b0;
        @(negedge en);
        check(wl_en == 8'h00 && !pre && $realtime - drop_time >= 200.0,
              $sformatf("abort order: EN fell %.1f ns after WL_EN and PRE", $realtime - drop_time));
        repeat (20) @(posedge clk);
        en_in = 1'b1;
        wait (pre);
        repeat (40) @(posedge clk);
        walk(1'b0, 2);

        // After a fast walk, power-down and wake-up precharge in quiet mode
        en_in = 1'b0;
        wait (!en);
        repeat (20) @(posedge clk);
        en_in = 1'b1;
        wait (pre);
        check(quiet === 1'b1, "wake-up precharge after a fast walk is not in quiet mode");

        // Aborts that hold the counter in S4
        abort_in_s4(1'b1);
        abort_in_s4(1'b0);

        check(order_errors == 0, $sformatf("%0d strobes with the wrong address or data", order_errors));
        check(overlaps == 0, $sformatf("precharge and word line high together %0d times", overlaps));
        check(wl_held == 0, $sformatf("word line still up after VALID %0d times", wl_held));
        check(select_changes >= 2 && select_hazards == 0,
              $sformatf("clock select moved %0d times, %0d of them with a mux input high",
                        select_changes, select_hazards));
        check(shortest_step >= 12.499, $sformatf("step edges %.3f ns apart", shortest_step));

        $display("%0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

endmodule
