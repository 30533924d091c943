#!/usr/bin/env bash
# ============================================================================
# run_tests.sh    lint, behavioural bench and reset test of the logic
# ============================================================================

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${1:-$root/build/logic_test}
design=$root/logic/tislope_ctrl.sv
wrapper=$root/logic/tislope_cosim.sv

total_passed=0
total_failed=0

# Counts come from each bench's closing line, so a bench that stops early
# or never starts is a failure.
record() {
    local log=$1 name=$2 line
    line=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1)
    if [ -z "$line" ]; then
        echo "FAIL  $name did not finish"
        total_failed=$((total_failed + 1))
        return
    fi
    total_passed=$((total_passed + $(echo "$line" | cut -d' ' -f1)))
    total_failed=$((total_failed + $(echo "$line" | cut -d' ' -f3)))
}

mkdir -p "$work" || exit 1

# ----------------------------------------------------------------------------
# Tools and sources
# ----------------------------------------------------------------------------

missing=0
for tool in iverilog vvp verilator; do
    if ! command -v "$tool" > /dev/null; then
        echo "FAIL  $tool not found"
        missing=1
    fi
done
for file in "$design" "$wrapper" "$root/tests/logic/tislope_ctrl_tb.sv" \
            "$root/tests/logic/tislope_ctrl_reset_tb.sv"; do
    if [ ! -f "$file" ]; then
        echo "FAIL  $file missing"
        missing=1
    fi
done
if [ $missing -ne 0 ]; then
    echo "0 passed, 1 failed"
    exit 1
fi

# ----------------------------------------------------------------------------
# Lint
# ----------------------------------------------------------------------------

if verilator --lint-only -Wall --top-module tislope_cosim "$wrapper" "$design" \
        > "$work/lint.log" 2>&1; then
    echo "PASS  verilator lint"
    total_passed=$((total_passed + 1))
else
    cat "$work/lint.log"
    echo "FAIL  verilator lint"
    total_failed=$((total_failed + 1))
fi

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

for bench in tislope_ctrl_tb tislope_ctrl_reset_tb; do
    log=$work/$bench.log
    : > "$log"
    if iverilog -g2012 -Wall -Wno-timescale -o "$work/$bench.vvp" "$design" \
            "$root/tests/logic/$bench.sv" >> "$log" 2>&1; then
        vvp -n "$work/$bench.vvp" >> "$log" 2>&1
    fi
    grep -vE '^[0-9]+ passed, [0-9]+ failed$' "$log"
    record "$log" "$bench"
done

echo "$total_passed passed, $total_failed failed"
[ $total_failed -eq 0 ] && [ $total_passed -gt 0 ]
