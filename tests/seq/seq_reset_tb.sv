// =============================================================================
// seq_reset_tb.sv  Sequencer outputs known after reset from unknown inputs
// =============================================================================

`timescale 1ns/1ps

module seq_reset_tb;

    localparam realtime CYCLE = 12.5;
    localparam int      SEED  = 20261224;

    logic        clk = 1'bx, rst_n = 1'b0, en_in = 1'bx, quiet_in = 1'bx, start = 1'bx;
    logic [15:0] d_soc = 'x;
    logic        valid_soc = 1'bx, from_array = 1'b0, clock_runs = 1'b0;
    logic [15:0] d, d_array;
    logic        valid, valid_array;
    logic        en, quiet, pre, arm, dstb, busy, rderr;
    logic [7:0]  wl_en;
    logic [15:0] dout;
    logic [2:0]  waddr;
    int          seed = SEED, unknown_outputs = 0, checked = 0;

    wolra_seq dut (
        .CLK(clk), .RST_N(rst_n), .EN_IN(en_in), .QUIET_IN(quiet_in), .START(start),
        .D(d), .VALID(valid), .EN(en), .QUIET(quiet), .PRE(pre), .WL_EN(wl_en), .ARM(arm),
        .DOUT(dout), .DSTB(dstb), .WADDR(waddr), .BUSY(busy), .RDERR(rderr)
    );

    // The latches hold unknown data until the array has been read once
    wolra_array #(.FUSE_MAP({8{16'h96c3}})) array (
        .EN(en), .QUIET(quiet), .PRE(pre), .ARM(arm), .WL_EN(wl_en), .D(d_array), .VALID(valid_array)
    );

    assign d     = from_array ? d_array : d_soc;
    assign valid = from_array ? valid_array : valid_soc;

    always #(CYCLE / 2) if (clock_runs) clk = !clk;

    // -------------------------------------------------------------------------
    // Output check
    // -------------------------------------------------------------------------

    wire [33:0] outputs = {en, quiet, pre, wl_en, arm, dout, dstb, waddr, busy, rderr};

    task automatic check_outputs(input string moment);
        int unknown = 0;

        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) unknown++;
        checked++;
        unknown_outputs += unknown;
        if (unknown != 0)
            $display("FAIL %s: %0d output bits unknown (EN QUIET PRE WL_EN ARM DOUT DSTB WADDR BUSY RDERR: %b)",
                     moment, unknown, outputs);
    endtask

    // -------------------------------------------------------------------------
    // Inputs in reset
    // -------------------------------------------------------------------------
    // First unknown, then toggling at random on both CLK edges, then unknown
    // again, with CLK running from the toggling phase on.

    task automatic scramble_inputs;
        en_in    = $urandom(seed) % 2;
        quiet_in = $urandom(seed) % 2;
        start    = $urandom(seed) % 2;
        d_soc    = $urandom(seed);
        valid_soc = $urandom(seed) % 2;
    endtask

    task automatic unknown_inputs;
        en_in     = 1'bx;
        quiet_in  = 1'bx;
        start     = 1'bx;
        d_soc     = 'x;
        valid_soc = 1'bx;
    endtask

    task automatic reset_round(input int round);
        realtime release_phase = 1.1 + 3.1 * round;
        logic    enable_at_release = round % 2;
        string   name = $sformatf("round %0d", round);

        from_array = 1'b0;
        rst_n = 1'b0;
        unknown_inputs();
        #50;
        if (!clock_runs) begin
            clk = 1'b0;
            clock_runs = 1'b1;
        end
        repeat (64) begin
            @(clk);
            #1 scramble_inputs();
        end
        unknown_inputs();
        repeat (8) @(posedge clk);
        check_outputs({name, ", reset held with unknown inputs"});

        // The SoC's flops are out of reset before the sequencer is; the
        // latches' data stays unknown
        @(posedge clk) #1;
        en_in    = enable_at_release;
        quiet_in = round[1];
        start    = 1'b0;
        @(negedge clk) #(release_phase);
        rst_n = 1'b1;
        #0.1 check_outputs({name, ", at release"});
        repeat (4) @(posedge clk);
        check_outputs({name, ", four cycles after release"});

        // Wake-up
        if (!enable_at_release) begin
            @(posedge clk) #1 en_in = 1'b1;
        end
        fork
            wait (pre === 1'b1);
            repeat (400) @(posedge clk);
        join_any
        disable fork;
        check_outputs({name, ", at the wake-up precharge"});
        repeat (80) @(posedge clk);
        check_outputs({name, ", after the wake-up precharge"});

        // One walk once the array drives D and VALID
        from_array = 1'b1;
        @(posedge clk) #1 start = 1'b1;
        @(posedge clk) #1 start = 1'b0;
        fork
            begin
                wait (busy === 1'b1);
                wait (busy === 1'b0);
            end
            repeat (8 * 48) @(posedge clk);
        join_any
        disable fork;
        repeat (8) @(posedge clk);
        check_outputs({name, ", after a walk"});
    endtask

    initial begin
        for (int round = 0; round < 4; round++) reset_round(round);
        $display("%0d moments checked", checked);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
