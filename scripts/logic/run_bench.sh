#!/usr/bin/env bash
# ==============================================================================
# run_bench.sh  Icarus run of the control decoder testbench
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
rtl=${1:-$root/rtl/seslog_ctrl.sv}
bench=$root/tb/seslog_ctrl_tb.sv
time_limit=60

fail() {
    echo "run_bench.sh: $*" >&2
    exit 1
}

# Tools and inputs
for tool in iverilog vvp timeout; do
    command -v "$tool" > /dev/null || fail "$tool not found in PATH"
done
for path in "$rtl" "$bench"; do
    [[ -r $path ]] || fail "cannot read $path"
done

# Run folder
if [[ -n ${SIGNOFF_DIR:-} ]]; then
    run_dir=$SIGNOFF_DIR
    mkdir -p "$run_dir"
else
    mkdir -p "$root/build/logic"
    run_dir=$(mktemp -d "$root/build/logic/run.XXXXXX")
fi

# Compile
if ! timeout "$time_limit" iverilog -g2012 -Wall -s seslog_ctrl_tb \
        -o "$run_dir/seslog_ctrl_tb.vvp" "$rtl" "$bench" \
        > "$run_dir/compile.log" 2>&1; then
    cat "$run_dir/compile.log" >&2
    fail "compilation failed (log in $run_dir/compile.log)"
fi

# Simulate
if ! timeout "$time_limit" vvp -n "$run_dir/seslog_ctrl_tb.vvp" \
        > "$run_dir/sim.log" 2>&1; then
    tail -n 20 "$run_dir/sim.log" >&2
    fail "simulation failed or timed out (log in $run_dir/sim.log)"
fi

# Figures
# Each figure must appear exactly once, so a bench that stops early or
# prints twice is caught here rather than read as a partial result.
declare -A figures
for name in failures checks unknown_outputs; do
    lines=$(grep -E "^$name = [0-9]+\$" "$run_dir/sim.log" || true)
    count=$(printf '%s' "$lines" | grep -c . || true)
    [[ $count -eq 1 ]] || fail "expected one '$name = N' line, found $count (log in $run_dir/sim.log)"
    figures[$name]=${lines##* = }
done
[[ ${figures[checks]} -gt 0 ]] || fail "the testbench made no checks"

for name in failures checks unknown_outputs; do
    echo "$name = ${figures[$name]}"
done
