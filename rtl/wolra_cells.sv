// =============================================================================
// wolra_cells.sv  Clock and strobe cells, kit cell or model
// =============================================================================

// -----------------------------------------------------------------------------
// Toggle stage
// -----------------------------------------------------------------------------
// The kit's flops with both outputs toggle from their own Q_N, which costs
// about a third less per clock than a flop with a separate inverter.
// FALLING selects the falling clock edge.

module wolra_toggle #(
    parameter bit FALLING = 1'b0
) (
    input  logic CLK,
    input  logic RST_N,
    output logic Q,
    output logic QN
);

`ifdef WOLRA_KIT_CELLS
    if (FALLING) begin : falling_edge
        sky130_fd_sc_hd__dfbbn_1 kit_flop (.CLK_N(CLK), .D(QN), .SET_B(1'b1), .RESET_B(RST_N),
                                           .Q(Q), .Q_N(QN));
    end else begin : rising_edge
        sky130_fd_sc_hd__dfrbp_1 kit_flop (.CLK(CLK), .D(QN), .RESET_B(RST_N), .Q(Q), .Q_N(QN));
    end
`elsif VERILATOR
    // Registers start at zero in Verilator, so a plain flop serves
    wire edge_clock = FALLING ? !CLK : CLK;

    always_ff @(posedge edge_clock or negedge RST_N)
        if (!RST_N) Q <= 1'b0;
        else        Q <= !Q;

    assign QN = !Q;
`else
    // Master and slave latches, so that reset acts at its level as in the
    // kit's flop: the second stage sees no clock edge while reset holds the
    // first one. Nonblocking updates keep the usual flop ordering against
    // gated clocks.
    wire  edge_clock = FALLING ? !CLK : CLK;
    logic master;

    always_latch
        if (!RST_N)           master <= 1'b0;
        else if (!edge_clock) master <= !Q;

    always_latch
        if (!RST_N)          Q <= 1'b0;
        else if (edge_clock) Q <= master;

    assign QN = !Q;
`endif

endmodule

// -----------------------------------------------------------------------------
// Clock select
// -----------------------------------------------------------------------------
// CLK = !(SELECT ? CLK1 : CLK0). SELECT may change only while both inputs
// are low: the kit's inverting mux then has no pull-down path to its output
// and holds it high. The smallest mux keeps the load on CLK low, and a clock
// buffer drives the step registers.

module wolra_clkmux (
    input  logic CLK0,
    input  logic CLK1,
    input  logic SELECT,
    output logic CLK
);

`ifdef WOLRA_KIT_CELLS
    logic selected;

    sky130_fd_sc_hd__mux2i_1  kit_mux    (.A0(CLK0), .A1(CLK1), .S(SELECT), .Y(selected));
    sky130_fd_sc_hd__clkbuf_2 kit_driver (.A(selected), .X(CLK));
`else
    assign CLK = !(SELECT ? CLK1 : CLK0);
`endif

endmodule

// -----------------------------------------------------------------------------
// Set-reset flag
// -----------------------------------------------------------------------------
// A set-reset flop of the kit with its clock tied off. SET and CLEAR act
// at once, so a one-cycle input is kept without a flop on the fast clock.

module wolra_flag (
    input  logic SET,
    input  logic CLEAR,
    output logic Q
);

`ifdef WOLRA_KIT_CELLS
    sky130_fd_sc_hd__dfbbp_1 kit_flop (.CLK(1'b0), .D(1'b0), .SET_B(!SET), .RESET_B(!CLEAR),
                                       .Q(Q), .Q_N());
`else
    always_latch
        if (CLEAR)    Q = 1'b0;
        else if (SET) Q = 1'b1;
`endif

endmodule

// -----------------------------------------------------------------------------
// Strobe gate
// -----------------------------------------------------------------------------
// PULSE = WINDOW & (BYPASS | (SLOW & FAST_N)). WINDOW and SLOW change only
// while FAST_N is low, so the pulse is one high phase of FAST_N and cannot
// glitch. Kit cells keep synthesis from restructuring it, and WINDOW comes
// first so that the prescaler phases toggle no output while it is low.

module wolra_strobegate (
    input  logic WINDOW,
    input  logic BYPASS,
    input  logic SLOW,
    input  logic FAST_N,
    output logic PULSE
);

`ifdef WOLRA_KIT_CELLS
    sky130_fd_sc_hd__a32o_1 kit_pulse (.A1(WINDOW), .A2(SLOW), .A3(FAST_N), .B1(WINDOW), .B2(BYPASS), .X(PULSE));
`else
    assign PULSE = WINDOW & (BYPASS | (SLOW & FAST_N));
`endif

endmodule
