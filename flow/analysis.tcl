# =============================================================================
# analysis.tcl  Parasitics, timing and power of the routed sequencer
# =============================================================================
# WOLRA_STEP selects the step: extract, timing or power. Each session loads
# one Liberty file, WOLRA_LIB.

set step    $::env(WOLRA_STEP)
set work    $::env(WOLRA_WORK)
set results $::env(WOLRA_RESULTS)

read_liberty $::env(WOLRA_LIB)
read_db $results/5_route.odb

# -----------------------------------------------------------------------------
# Netlist and parasitics
# -----------------------------------------------------------------------------

if {$step eq "extract"} {
    extract_parasitics -ext_model_file $::env(PLATFORM_DIR)/rcx_patterns.rules
    write_spef $work/route.spef
    write_verilog $work/route.v
    exit
}

set ::clock_tree_built 1
set ::wolra_analysis    1
read_sdc $::env(WOLRA_SDC)
read_spef $work/route.spef

# -----------------------------------------------------------------------------
# Worst slack with a 5% derate
# -----------------------------------------------------------------------------

if {$step eq "timing"} {
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    exit
}

# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------
# With WOLRA_VCD the activity of the quiet walk, else the default activity,
# which serves for leakage alone.

if {$step eq "power"} {
    if {[info exists ::env(WOLRA_VCD)]} {
        read_vcd -scope quiet_walk_tb/dut $::env(WOLRA_VCD)
    }
    report_power -digits 6
    exit
}

error "unknown step $step"
