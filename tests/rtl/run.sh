#!/bin/bash
# dll_ctrl sequencing check
set -uo pipefail
cd "$(dirname "$0")/../.."

build=${SIGNOFF_DIR:-build/rtl}
log=$build/ctrl_tb.log
mkdir -p "$build"

fail() {
    echo "rtl: $*" >&2
    exit 1
}

# Check the tools
command -v iverilog > /dev/null || fail "iverilog is not on PATH"
command -v vvp > /dev/null || fail "vvp is not on PATH"

# Compile
echo "rtl: compiling tests/rtl/ctrl_tb.sv with rtl/dll_ctrl.sv"
iverilog -g2012 -o "$build/ctrl_tb.vvp" rtl/dll_ctrl.sv tests/rtl/ctrl_tb.sv \
    || fail "compile failed"

# Run
echo "rtl: running the sequencing check, log in $log"
vvp -n "$build/ctrl_tb.vvp" | tee "$log"
[ "${PIPESTATUS[0]}" -eq 0 ] || fail "vvp stopped with an error"

# Judge the closing line
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1)
[ -n "$summary" ] || fail "the check printed no closing line"
failed=$(echo "$summary" | awk '{print $3}')
[ "$failed" -eq 0 ] || fail "$summary"
echo "rtl: $summary"
