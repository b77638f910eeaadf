#!/bin/bash
# dll_logic reset test under Icarus
set -uo pipefail
cd "$(dirname "$0")/../.."

build=${SIGNOFF_DIR:-build/rtl}/reset
design="rtl/dll_ctrl.sv rtl/dll_regs.sv rtl/dll_cdc.sv rtl/dll_logic.sv"
mkdir -p "$build"

fail() {
    echo "reset: $*" >&2
    exit 1
}

# Read one figure from a run log, or stop
figure() {
    local value
    value=$(grep -E "^$1 = [0-9]+$" "$2" | tail -n 1 | awk '{print $3}')
    [ -n "$value" ] || fail "$2 has no $1 line"
    echo "$value"
}

# Check the tools
for tool in iverilog vvp patch; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

# Compile the design
echo "reset: compiling dll_logic with tests/reset/reset_tb.sv"
# shellcheck disable=SC2086
iverilog -g2012 -o "$build/reset_tb.vvp" $design tests/reset/reset_tb.sv \
    || fail "compile failed"

# Run every sampler level with both clocks held or running in reset, and with clk_lg never started
total=0
mismatches=0
for clock in held running dead; do
    for samples in x 0 1; do
        log=$build/samples_${samples}_clock_${clock}.log
        vvp -n "$build/reset_tb.vvp" "+samples=$samples" "+clock=$clock" > "$log" 2>&1 \
            || fail "vvp stopped with an error, see $log"
        unknown=$(figure reset_unknowns "$log") || exit 1
        differ=$(figure reset_mismatches "$log") || exit 1
        echo "reset: sampler inputs $samples, clocks $clock: $unknown unknown bits, $differ checks off the reset values"
        total=$((total + unknown))
        mismatches=$((mismatches + differ))
    done
done

# Run the planted case, a copy of dll_regs with one flop left unreset
echo "reset: planted case tests/cases/reset_unreset_flop.patch"
planted=$build/planted
mkdir -p "$planted"
patch --quiet -o "$planted/dll_regs.sv" rtl/dll_regs.sv tests/cases/reset_unreset_flop.patch \
    || fail "the planted patch no longer applies to rtl/dll_regs.sv"
iverilog -g2012 -o "$planted/reset_tb.vvp" rtl/dll_ctrl.sv "$planted/dll_regs.sv" rtl/dll_cdc.sv rtl/dll_logic.sv \
    tests/reset/reset_tb.sv || fail "compile of the planted case failed"
vvp -n "$planted/reset_tb.vvp" +samples=0 +clock=held > "$planted/run.log" 2>&1 \
    || fail "vvp stopped with an error in the planted case, see $planted/run.log"
caught=$(figure reset_unknowns "$planted/run.log") || exit 1
if [ "$caught" -gt 0 ]; then
    echo "reset: planted case caught ($caught unknown bits)"
else
    echo "reset: planted case missed" >&2
fi

# Report
echo "reset_unknowns = $total"
[ "$total" -eq 0 ] || fail "unknown outputs after reset"
[ "$mismatches" -eq 0 ] || fail "outputs off their reset values"
[ "$caught" -gt 0 ] || fail "the test did not see the planted unreset flop"
echo "reset: pass"
