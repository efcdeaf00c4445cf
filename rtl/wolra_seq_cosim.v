// =============================================================================
// wolra_seq_cosim.v  Sequencer wrapper for ngspice d_cosim
// =============================================================================

// vlnggen reorders ports, so the sequencer is seen through one input and one
// output vector, most significant bit first on the instance line. BUSY stays
// out: a 33rd output bit came back on the wrong node in d_cosim, so the
// vector is kept to 32 bits.
module wolra_seq_cosim (
    input  wire [21:0] sim_in,
    output wire [31:0] sim_out
);

    wire        clk      = sim_in[21];
    wire        rst_n    = sim_in[20];
    wire        en_in    = sim_in[19];
    wire        quiet_in = sim_in[18];
    wire        start    = sim_in[17];
    wire        valid    = sim_in[16];
    wire [15:0] d        = sim_in[15:0];

    wire        en, quiet, pre, arm, dstb;
    wire [7:0]  wl_en;
    wire [15:0] dout;
    wire [2:0]  waddr;

    wolra_seq sequencer (
        .CLK(clk), .RST_N(rst_n), .EN_IN(en_in), .QUIET_IN(quiet_in), .START(start),
        .D(d), .VALID(valid),
        .EN(en), .QUIET(quiet), .PRE(pre), .WL_EN(wl_en), .ARM(arm),
        .DOUT(dout), .DSTB(dstb), .WADDR(waddr), .BUSY()
    );

    assign sim_out = {en, quiet, pre, wl_en, arm, dout, dstb, waddr};

endmodule
