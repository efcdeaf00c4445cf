// =============================================================================
// quiet_walk_tb.v  One quiet walk of the netlist for power analysis
// =============================================================================

`timescale 1ns/1ps

module quiet_walk_tb;

    reg         clk = 1'b0, rst_n = 1'b0, en_in = 1'b0, quiet_in = 1'b1, start = 1'b0;
    reg  [15:0] d = 16'h0000;
    reg         valid = 1'b0;
    wire        en, quiet, pre, arm, dstb, busy, rderr;
    wire [7:0]  wl_en;
    wire [15:0] dout;
    wire [2:0]  waddr;
    reg  [2:0]  row;
    realtime    walk_start;

    wolra_seq dut (
        .CLK(clk), .RST_N(rst_n), .EN_IN(en_in), .QUIET_IN(quiet_in), .START(start),
        .D(d), .VALID(valid), .EN(en), .QUIET(quiet), .PRE(pre), .WL_EN(wl_en), .ARM(arm),
        .DOUT(dout), .DSTB(dstb), .WADDR(waddr), .BUSY(busy), .RDERR(rderr)
    );

    always #6.25 clk = !clk;

    // Array model
    // The latches fire 100 ns after the word line rises, with the
    // checkerboard of the read bench, and are released as ARM falls.
    always @(posedge (|wl_en)) begin
        row = 3'd0;
        while (row < 3'd7 && !wl_en[row]) row = row + 3'd1;
        #100;
        d     = row[0] ? 16'h5555 : 16'haaaa;
        valid = 1'b1;
    end

    always @(negedge arm) #2 valid = 1'b0;

    // Walk
    initial begin
        #20 rst_n = 1'b1;
        #20 en_in = 1'b1;
        wait (pre);
        #1000;

        @(negedge clk);
        $dumpfile("quiet_walk.vcd");
        $dumpvars(0, dut);
        walk_start = $realtime;
        start = 1'b1;
        @(negedge clk) start = 1'b0;

        fork
            begin
                wait (busy);
                wait (!busy);
            end
            #10000;
        join_any

        if (busy || dout != 16'h5555 || waddr != 3'd7) begin
            $display("walk failed: busy %b, last word %h at %0d", busy, dout, waddr);
            $finish;
        end
        $display("walk_ns = %.3f", $realtime - walk_start);
        $finish;
    end

endmodule
