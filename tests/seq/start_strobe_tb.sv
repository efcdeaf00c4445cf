// =============================================================================
// start_strobe_tb.sv  START, DSTB width and wake-up precharge mode
// =============================================================================

`timescale 1ns/1ps

module start_strobe_tb;

    logic        clk = 1'b0, rst_n = 1'b0, en_in = 1'b0, quiet_in = 1'b0, start = 1'b0;
    logic [15:0] d = 16'h5a5a;
    logic        valid = 1'b1;
    logic        en, quiet, pre, arm, dstb, busy;
    logic [7:0]  wl_en;
    logic [15:0] dout;
    logic [2:0]  waddr;
    int          failures = 0;
    int          strobe_cycles;

    wolra_seq #(.SETTLE_STEPS(4)) dut (
        .CLK(clk), .RST_N(rst_n), .EN_IN(en_in), .QUIET_IN(quiet_in), .START(start),
        .D(d), .VALID(valid), .EN(en), .QUIET(quiet), .PRE(pre), .WL_EN(wl_en), .ARM(arm),
        .DOUT(dout), .DSTB(dstb), .WADDR(waddr), .BUSY(busy)
    );

    always #6.25 clk = !clk;

    always @(posedge clk)
        if (dstb) strobe_cycles++;

    task automatic pulse_start;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    // One walk from a one-cycle START, checked for BUSY and for one DSTB cycle a word
    task automatic walk(input logic mode, input int phase);
        quiet_in = mode;
        repeat (phase) @(negedge clk);
        strobe_cycles = 0;
        pulse_start();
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
        if (strobe_cycles != 8) begin
            $display("FAIL quiet=%0b phase=%0d: DSTB high for %0d CLK cycles, 8 expected", mode, phase, strobe_cycles);
            failures++;
        end
    endtask

    initial begin
        #20 rst_n = 1'b1;
        #20 en_in = 1'b1;
        wait (pre);
        repeat (40) @(posedge clk);

        // A quiet walk leaves the sequencer gated at CLK/4; START then comes
        // in each of the four prescaler phases, in both modes.
        walk(1'b1, 0);
        for (int phase = 0; phase < 4; phase++) walk(1'b1, phase);
        for (int phase = 0; phase < 4; phase++) walk(1'b0, phase);
        walk(1'b1, 1);
        for (int phase = 0; phase < 4; phase++) walk(1'b0, phase);

        // After a fast walk, power-down and wake-up precharge in quiet mode
        en_in = 1'b0;
        wait (!en);
        repeat (20) @(posedge clk);
        en_in = 1'b1;
        wait (pre);
        if (!quiet) begin
            $display("FAIL wake-up precharge after a fast walk is not in quiet mode");
            failures++;
        end

        $display("%0d passed, %0d failed", 15 - failures, failures);
        $finish;
    end

endmodule
