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
// and holds it high. The smallest mux keeps the load on CLK low and drives
// the few step registers itself.

module wolra_clkmux (
    input  logic CLK0,
    input  logic CLK1,
    input  logic SELECT,
    output logic CLK
);

`ifdef WOLRA_KIT_CELLS
    sky130_fd_sc_hd__mux2i_1 kit_mux (.A0(CLK0), .A1(CLK1), .S(SELECT), .Y(CLK));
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

// -----------------------------------------------------------------------------
// S4 clock
// -----------------------------------------------------------------------------
// CLK = RST_N ? !HALF & COUNT[1] & !COUNT[0] : STEP. Only COUNT[0] moves on
// the way into S4 and only COUNT[1] on the way out, and HALF moves only
// after COUNT[1], so the decode cannot glitch. A kit cell keeps synthesis
// from restructuring it.

module wolra_phaseclock (
    input  logic       HALF,
    input  logic [1:0] COUNT,
    input  logic       STEP,
    input  logic       RST_N,
    output logic       CLK
);

`ifdef WOLRA_KIT_CELLS
    logic in_s4;

    sky130_fd_sc_hd__nor3b_1 kit_decode (.A(HALF), .B(COUNT[0]), .C_N(COUNT[1]), .Y(in_s4));
    sky130_fd_sc_hd__mux2_1  kit_select (.A0(STEP), .A1(in_s4), .S(RST_N), .X(CLK));
`else
    assign CLK = RST_N ? !HALF && COUNT[1] && !COUNT[0] : STEP;
`endif

endmodule

// -----------------------------------------------------------------------------
// Word line decode
// -----------------------------------------------------------------------------
// WL_EN[i] = ARM & (WORD == i). WORD moves only while ARM is low, and each
// enable is one kit gate whose NAND stage ARM holds, so none can glitch.

module wolra_wordline (
    input  logic [2:0] WORD,
    input  logic       ARM,
    output logic [7:0] WL_EN
);

`ifdef WOLRA_KIT_CELLS
    sky130_fd_sc_hd__nor4b_1  kit_word0 (.A(WORD[2]), .B(WORD[1]), .C(WORD[0]), .D_N(ARM), .Y(WL_EN[0]));
    sky130_fd_sc_hd__and4bb_1 kit_word1 (.A_N(WORD[2]), .B_N(WORD[1]), .C(WORD[0]), .D(ARM), .X(WL_EN[1]));
    sky130_fd_sc_hd__and4bb_1 kit_word2 (.A_N(WORD[2]), .B_N(WORD[0]), .C(WORD[1]), .D(ARM), .X(WL_EN[2]));
    sky130_fd_sc_hd__and4b_1  kit_word3 (.A_N(WORD[2]), .B(WORD[1]), .C(WORD[0]), .D(ARM), .X(WL_EN[3]));
    sky130_fd_sc_hd__and4bb_1 kit_word4 (.A_N(WORD[1]), .B_N(WORD[0]), .C(WORD[2]), .D(ARM), .X(WL_EN[4]));
    sky130_fd_sc_hd__and4b_1  kit_word5 (.A_N(WORD[1]), .B(WORD[2]), .C(WORD[0]), .D(ARM), .X(WL_EN[5]));
    sky130_fd_sc_hd__and4b_1  kit_word6 (.A_N(WORD[0]), .B(WORD[2]), .C(WORD[1]), .D(ARM), .X(WL_EN[6]));
    sky130_fd_sc_hd__and4_1   kit_word7 (.A(WORD[2]), .B(WORD[1]), .C(WORD[0]), .D(ARM), .X(WL_EN[7]));
`else
    assign WL_EN = {8{ARM}} & (8'h01 << WORD);
`endif

endmodule
