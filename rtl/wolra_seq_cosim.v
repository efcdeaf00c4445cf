// =============================================================================
// wolra_seq_cosim.v  Sequencer wrapper for ngspice d_cosim
// =============================================================================

// vlnggen reorders ports, so the sequencer is seen through one input vector
// and two output vectors, most significant bit first on the instance line.
// The Verilator shim of d_cosim reads each output bit as (1 << i), an int
// shift that is wrong from bit 31 up in a port wider than 32 bits (bit 32
// comes back as bit 0), so no vector exceeds 32 bits. Verilator declares
// the 8-bit sim_flags before the 32-bit sim_out, and so does the alphabet,
// so its two nodes come first on the instance line.
module wolra_seq_cosim (
    input  wire [21:0] sim_in,
    output wire [31:0] sim_out,
    output wire [1:0]  sim_flags
);

    wire        clk      = sim_in[21];
    wire        rst_n    = sim_in[20];
    wire        en_in    = sim_in[19];
    wire        quiet_in = sim_in[18];
    wire        start    = sim_in[17];
    wire        valid    = sim_in[16];
    wire [15:0] d        = sim_in[15:0];

    wire        en, quiet, pre, arm, dstb, busy, rderr;
    wire [7:0]  wl_en;
    wire [15:0] dout;
    wire [2:0]  waddr;

    wolra_seq sequencer (
        .CLK(clk), .RST_N(rst_n), .EN_IN(en_in), .QUIET_IN(quiet_in), .START(start),
        .D(d), .VALID(valid),
        .EN(en), .QUIET(quiet), .PRE(pre), .WL_EN(wl_en), .ARM(arm),
        .DOUT(dout), .DSTB(dstb), .WADDR(waddr), .BUSY(busy), .RDERR(rderr)
    );

    assign sim_out   = {en, quiet, pre, wl_en, arm, dout, dstb, waddr};
    assign sim_flags = {busy, rderr};

endmodule
