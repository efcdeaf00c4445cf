# =============================================================================
# constraint.sdc  Sequencer clocks and port timing
# =============================================================================

set period 12.5

create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

# -----------------------------------------------------------------------------
# Divided and selected clocks
# -----------------------------------------------------------------------------
# Created only once the tree is built: the tree builder stops on a clock
# generated at a divider's own output and on two clocks at one mux pin. Until
# then CLK reaches the step registers through the mux alone.

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    create_generated_clock -name clk_div2 -source [get_ports CLK] -edges {2 4 6} \
        [get_pins prescale_first.falling_edge.kit_flop/Q]
    create_generated_clock -name clk_div4_n -source [get_pins prescale_first.falling_edge.kit_flop/Q] \
        -divide_by 2 -invert [get_pins prescale_second.rising_edge.kit_flop/Q_N]

    # The step clock is the inverted CLK during a fast walk and clk_div4
    # (the inverted clk_div4_n) otherwise. The select changes only while both mux inputs are low, so
    # no path runs between the two.
    create_generated_clock -name step_fast -combinational -invert -source [get_pins step_select.kit_mux/A1] \
        [get_pins step_select.kit_mux/Y]
    create_generated_clock -name step_quiet -combinational -invert -source [get_pins step_select.kit_mux/A0] \
        -master_clock clk_div4_n -add [get_pins step_select.kit_mux/Y]
    set_clock_groups -physically_exclusive -group step_fast -group step_quiet

    set_propagated_clock [all_clocks]
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
# The SoC moves START and QUIET_IN on the rising edge of CLK, half a cycle
# before the next step edge, and samples DOUT, WADDR, BUSY and DSTB on the
# falling edge, a cycle after the step edge that moved them.

set soc_inputs  [get_ports {START QUIET_IN}]
set soc_outputs [get_ports {DOUT[*] WADDR[*] BUSY DSTB}]

set_input_delay  -clock clk -max 4.0 $soc_inputs
set_input_delay  -clock clk -min 0.5 $soc_inputs
set_output_delay -clock clk -clock_fall -max 1.0 $soc_outputs
set_output_delay -clock clk -clock_fall -min 0.0 $soc_outputs

# D and VALID come from the latches, which fire at least a cycle before the
# capture edge and are released by precharge a cycle after it. EN_IN is
# synchronised and RST_N is asynchronous. Each keeps a bound of one cycle.
set async_inputs [get_ports {D[*] VALID EN_IN RST_N}]
set_max_delay $period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# captured is cleared while the phase counter is outside S3 to S7. The
# capture clock pulses on an edge that moves phase[2] only to reload the word
# select, and captured then loads 0 whichever way the clear goes.
set_false_path -hold -to [get_pins captured*/RESET_B]

# The analog controls are timed by their own drivers and the phase table
set_false_path -to [get_ports {EN QUIET PRE WL_EN[*] ARM}]

# CLK comes from a clock buffer of the SoC, the other inputs from its flops
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {RST_N EN_IN QUIET_IN START D[*] VALID}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 [get_ports CLK]
set_load 0.005 [all_outputs]
