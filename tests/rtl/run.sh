#!/bin/bash
# Logic sequencing and clock crossing checks
set -uo pipefail
cd "$(dirname "$0")/../.."

build=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$build"

fail() {
    echo "rtl: $*" >&2
    exit 1
}

# Compile and run one testbench, then judge its closing line
run_bench() {
    local name=$1
    shift
    local log=$build/$name.log
    echo "rtl: compiling tests/rtl/$name.sv with $*"
    iverilog -g2012 -o "$build/$name.vvp" "$@" "tests/rtl/$name.sv" || fail "compile of $name failed"
    echo "rtl: running $name, log in $log"
    vvp -n "$build/$name.vvp" | tee "$log"
    [ "${PIPESTATUS[0]}" -eq 0 ] || fail "vvp stopped with an error in $name"
    local summary failed
    summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1)
    [ -n "$summary" ] || fail "$name printed no closing line"
    failed=$(echo "$summary" | awk '{print $3}')
    [ "$failed" -eq 0 ] || fail "$name: $summary"
    echo "rtl: $name: $summary"
}

# Check the tools
command -v iverilog > /dev/null || fail "iverilog is not on PATH"
command -v vvp > /dev/null || fail "vvp is not on PATH"

# Controller sequencing
run_bench ctrl_tb rtl/dll_ctrl.sv

# Register crossing and clock monitor
run_bench logic_tb rtl/dll_ctrl.sv rtl/dll_regs.sv rtl/dll_cdc.sv rtl/dll_logic.sv

echo "rtl: all checks passed"
