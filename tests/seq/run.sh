#!/usr/bin/env bash
# =============================================================================
# run.sh  Sequencer bench or reset test in Icarus
# =============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
bench=${1:-}
work=${SIGNOFF_DIR:-$root/build/seq/$bench}

case $bench in
    seq_bench) figure=failures ;;
    seq_reset) figure=unknown_outputs ;;
    *) echo "usage: run.sh seq_bench|seq_reset" >&2; exit 2 ;;
esac

sources=("$root/tests/seq/${bench}_tb.sv" "$root/model/wolra_array.sv" "$root/rtl/wolra_seq.sv"
         "$root/rtl/wolra_cells.sv" "$root/rtl/wolra_clkgate.sv")

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
for file in "${sources[@]}"; do
    [ -f "$file" ] || { echo "missing file: $file" >&2; exit 1; }
done

mkdir -p "$work"
work=$(cd "$work" && pwd)

# -----------------------------------------------------------------------------
# Build and run
# -----------------------------------------------------------------------------

iverilog -g2012 -o "$work/$bench.vvp" "${sources[@]}" > "$work/$bench.build.log" 2>&1 || {
    echo "$bench: iverilog failed" >&2
    cat "$work/$bench.build.log" >&2
    exit 1
}

vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1 || {
    echo "$bench: vvp failed" >&2
    tail -20 "$work/$bench.log" >&2
    exit 1
}

# -----------------------------------------------------------------------------
# Figure
# -----------------------------------------------------------------------------
# The figure stands only if the bench ran to its last line and printed it
# exactly once.

lines=$(grep -cE "^$figure = [0-9]+$" "$work/$bench.log" || true)
if [ "$lines" != 1 ] || ! tail -2 "$work/$bench.log" | grep -q '\$finish called'; then
    echo "$bench: the bench did not end with one '$figure' line" >&2
    tail -20 "$work/$bench.log" >&2
    exit 1
fi

grep -E "^(FAIL|failed check:)" "$work/$bench.log" || true
grep -E "^$figure = [0-9]+$" "$work/$bench.log"
