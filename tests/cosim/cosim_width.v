// =============================================================================
// cosim_width.v  Output vectors of 2, 32 and 33 bits for d_cosim
// =============================================================================

module cosim_width (
    input  wire [2:0]  drive,
    output wire [1:0]  sim_flags,
    output wire [31:0] sim_out,
    output wire [32:0] sim_wide
);

    assign sim_flags = {drive[2], drive[0]};
    assign sim_out   = {drive[1], 30'b0, drive[0]};
    assign sim_wide  = {drive[2], drive[1], 30'b0, drive[0]};

endmodule
