#!/usr/bin/env bash
# ============================================================================
# reset_bench.sh    reset test in Icarus, unknown outputs as a figure
# ============================================================================

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic_reset}
mkdir -p "$work" || exit 1

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "error: $tool not found" >&2; exit 1; }
done

iverilog -g2012 -Wall -Wno-timescale -o "$work/reset.vvp" \
    "$root/logic/tislope_ctrl.sv" "$root/tests/logic/tislope_ctrl_reset_tb.sv" || exit 1
vvp -n "$work/reset.vvp" > "$work/reset.log" 2>&1 || { cat "$work/reset.log"; exit 1; }
cat "$work/reset.log"

# The bench's own count, once, or the run has failed
count=$(sed -n 's/^unknown outputs \([0-9][0-9]*\)$/\1/p' "$work/reset.log")
if [ "$(printf '%s\n' "$count" | grep -c .)" -ne 1 ]; then
    echo "error: no single count of unknown outputs in the log" >&2
    exit 1
fi
echo "unknown_outputs = $count"
