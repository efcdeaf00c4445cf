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
    # (the inverted clk_div4_n) otherwise. The select changes only while
    # both mux inputs are low, so no path runs between the two.
    create_generated_clock -name step_fast -combinational -invert -source [get_pins step_select.kit_mux/A1] \
        [get_pins step_select.kit_mux/Y]
    create_generated_clock -name step_quiet -combinational -invert -source [get_pins step_select.kit_mux/A0] \
        -master_clock clk_div4_n -add [get_pins step_select.kit_mux/Y]

    set fast_group  step_fast
    set quiet_group step_quiet

    # Clocks below the counter
    # The flow holds both corners in one session, which mixes the latencies
    # of these clocks and makes it repair hold misses that do not exist, so
    # only the analysis, one corner at a time, creates them.
    if {[info exists ::wolra_analysis] && $::wolra_analysis} {

        # The counter bit count[1] clocks the half toggle, whose output
        # clocks the word count. Both are taken as moving on any step edge,
        # which covers the fast jumps and holds. They are defined on the
        # clock pins alone, because the same nets feed the decodes as data.
        set half_clock [get_pins half_toggle.falling_edge.kit_flop/CLK_N]
        foreach mode {fast quiet} {
            create_generated_clock -name count_$mode -source [get_pins step_select.kit_mux/Y] \
                -master_clock step_$mode -edges {1 3 5} -add $half_clock
            create_generated_clock -name half_$mode -source $half_clock -master_clock count_$mode \
                -edges {2 4 6} -add [get_pins {word*/CLK}]
        }

        # The S4 decode clocks the capture gate, and is taken as rising on
        # any step edge and falling on the next. The step clock reaches the
        # same pin only in reset.
        set_disable_timing -from A0 -to X [get_cells capture_phase.kit_select]
        foreach mode {fast quiet} {
            create_generated_clock -name phase_$mode -source [get_pins step_select.kit_mux/Y] \
                -master_clock step_$mode -edges {1 3 5} -add [get_pins capture_phase.kit_select/X]
        }

        lappend fast_group  count_fast half_fast phase_fast
        lappend quiet_group count_quiet half_quiet phase_quiet

        # BUSY changes only on step edges that neither raise half nor enter
        # S4, so the word count and the capture and error gates never see it
        # move at their own edge.
        set busy_flop [get_cells BUSY*]
        set_false_path -hold -from $busy_flop -to [get_cells word*]
        set_false_path -hold -from $busy_flop -to [get_pins {capture_gate.kit_gate/GATE error_gate.kit_gate/GATE}]
    }

    set_clock_groups -physically_exclusive -group $fast_group -group $quiet_group

    set_propagated_clock [all_clocks]
}

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
# The SoC moves START and QUIET_IN on the rising edge of CLK, half a cycle
# before the next step edge, and samples DOUT, WADDR, BUSY, DSTB and RDERR on
# the falling edge, a cycle after the step edge that moved them.

set soc_inputs  [get_ports {START QUIET_IN}]
set soc_outputs [get_ports {DOUT[*] WADDR[*] BUSY DSTB RDERR}]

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

# The clear of captured is released two steps or more before the capture
# edge, at S2 or at the start of a walk.
set_false_path -hold -to [get_pins captured*/RESET_B]

# An accepted START clears RDERR through its flag without a clock, and the
# SoC reads RDERR only from the first step edge of the walk on. The clear is
# released as the walk begins, four steps or more before a capture edge.
set_false_path -from [get_ports START] -to [get_ports RDERR]
set_false_path -hold -to [get_pins RDERR*/RESET_B]

# The analog controls are timed by their own drivers and the phase table
set_false_path -to [get_ports {EN QUIET PRE WL_EN[*] ARM}]

# CLK comes from a clock buffer of the SoC, the other inputs from its flops
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {RST_N EN_IN QUIET_IN START D[*] VALID}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 [get_ports CLK]
set_load 0.005 [all_outputs]
