#!/usr/bin/env bash
# =============================================================================
# run.sh  Sequencer through the stock flow, with slack and power figures
# =============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
cores=${NUM_CORES:-$(nproc)}

for tool in make openroad yosys iverilog vvp python3; do
    command -v "$tool" > /dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -d "$FLOW_HOME" ] || { echo "FLOW_HOME is not set" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT" ] || { echo "PDK_ROOT is not set" >&2; exit 1; }

export WOLRA_ROOT=$root
export WOLRA_WORK=$work
export WOLRA_SDC=$root/flow/constraint.sdc
export WOLRA_RESULTS=$work/orfs/results/sky130hd/wolra_seq/base
export PLATFORM_DIR=$FLOW_HOME/platforms/sky130hd

lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

fail() {
    echo "flow: $1 failed, see $2" >&2
    tail -20 "$2" >&2
    exit 1
}

# -----------------------------------------------------------------------------
# Stock flow to detailed routing
# -----------------------------------------------------------------------------

rm -rf "$work/orfs"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" \
     NUM_CORES="$cores" route > "$work/orfs.log" 2>&1 || fail "ORFS" "$work/orfs.log"

# -----------------------------------------------------------------------------
# Parasitics and netlist of the routed design
# -----------------------------------------------------------------------------

session() {
    local name=$1
    shift
    env "$@" openroad -exit -no_init -no_splash "$root/flow/analysis.tcl" \
        > "$work/$name.rpt" 2>&1 || fail "$name" "$work/$name.rpt"
}

session extract WOLRA_STEP=extract WOLRA_LIB="$lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib"

# -----------------------------------------------------------------------------
# One quiet walk of the routed netlist
# -----------------------------------------------------------------------------

(
    cd "$work"
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.05 -o quiet_walk.vvp \
        "$root/flow/quiet_walk_tb.v" route.v "$models/primitives.v" "$models/sky130_fd_sc_hd.v"
    vvp -n quiet_walk.vvp
) > "$work/quiet_walk.log" 2>&1 || fail "quiet walk" "$work/quiet_walk.log"

# -----------------------------------------------------------------------------
# Timing at each corner alone, power at typical, leakage at fast
# -----------------------------------------------------------------------------

session timing_slow WOLRA_STEP=timing WOLRA_LIB="$lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib"
session timing_fast WOLRA_STEP=timing WOLRA_LIB="$lib_dir/sky130_fd_sc_hd__ff_100C_1v95.lib"
session power_typical WOLRA_STEP=power WOLRA_LIB="$lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib" \
    WOLRA_VCD="$work/quiet_walk.vcd"
session power_fast WOLRA_STEP=power WOLRA_LIB="$lib_dir/sky130_fd_sc_hd__ff_100C_1v95.lib"

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

python3 "$root/flow/figures.py" "$work"
