// =============================================================================
// wolra_clkgate.sv  Integrated clock gate, kit cell or its model
// =============================================================================

module wolra_clkgate (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

`ifdef WOLRA_KIT_CELLS
    sky130_fd_sc_hd__dlclkp_1 kit_gate (.CLK(CLK), .GATE(GATE), .GCLK(GCLK));
`else
    // Same function as sky130_fd_sc_hd__dlclkp: a latch open while CLK is low.
    logic enable;

    always_latch
        if (!CLK) enable = GATE;

    assign GCLK = CLK & enable;
`endif

endmodule
