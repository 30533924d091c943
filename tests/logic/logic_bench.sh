#!/usr/bin/env bash
# ============================================================================
# logic_bench.sh    self-checking logic testbench around the model
# ============================================================================

set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic_bench}
bench=$root/build/model/tislope_logic_bench
parameters=$root/model/params_tt.txt
mkdir -p "$work" || exit 1

[ -x "$bench" ] || { echo "error: no $bench (make model)" >&2; exit 1; }
[ -f "$parameters" ] || { echo "error: no $parameters" >&2; exit 1; }

"$bench" +params="$parameters" > "$work/logic_bench.log" 2>&1 || { cat "$work/logic_bench.log"; exit 1; }
cat "$work/logic_bench.log"

# The run must reach its end and print each figure once
grep -q '\$finish' "$work/logic_bench.log" || { echo "error: the testbench did not finish" >&2; exit 1; }
for figure in checks failures worst_reading_error_lsb; do
    count=$(grep -c "^$figure = " "$work/logic_bench.log")
    if [ "$count" -ne 1 ]; then
        echo "error: $figure printed $count times" >&2
        exit 1
    fi
done
