#!/bin/bash
# d_cosim build and pin order check
set -uo pipefail
cd "$(dirname "$0")/../.."
root=$(pwd)

build=${SIGNOFF_DIR:-$root/build/rtl}/cosim
mkdir -p "$build"

fail() {
    echo "cosim: $*" >&2
    exit 1
}

# Check the tools
for tool in ngspice verilator g++; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

# Build the model library
# vlnggen names the library after the first argument ending in .v, hence the link.
echo "cosim: building dll_ctrl_cosim.so with ngspice vlnggen in $build"
cd "$build" || fail "cannot enter $build"
rm -rf dll_ctrl_cosim_obj_dir dll_ctrl_cosim.so
ln -sf "$root/rtl/dll_ctrl_cosim.sv" dll_ctrl_cosim.v
ngspice vlnggen -- -j 1 --top-module dll_ctrl_cosim dll_ctrl_cosim.v "$root/rtl/dll_ctrl.sv" \
    > vlnggen.log 2>&1 || fail "vlnggen failed, see $build/vlnggen.log"
[ -f dll_ctrl_cosim.so ] || fail "vlnggen wrote no dll_ctrl_cosim.so, see $build/vlnggen.log"

# Run the check deck
echo "cosim: running tests/rtl/cosim_check.cir"
ngspice -b "$root/tests/rtl/cosim_check.cir" > check.log 2>&1 || fail "ngspice failed, see $build/check.log"
grep -q "^cosim_check_done" check.log || fail "the run did not finish, see $build/check.log"

# Compare with the expected sequence
value() {
    local found
    found=$(awk -v name="$1" '$1 == name && $2 == "=" {print $3}' check.log | tail -n 1)
    [ -n "$found" ] || fail "no $1 in $build/check.log"
    echo "$found"
}
failed=0
expect() {
    local got
    got=$(value "$1") || exit 1
    if awk -v got="$got" -v low="$2" -v high="$3" 'BEGIN {exit !(got >= low && got <= high)}'; then
        echo "cosim: $1 = $got, expected $2 to $3, pass"
    else
        echo "cosim: $1 = $got, expected $2 to $3, FAIL"
        failed=$((failed + 1))
    fi
}

# The clock period is 10 ns and reset is released at 22 ns, so the search starts at 30 ns.
# The word read after 650 ns has no edge over s0..s7, which must end the lock.
expect first_trial 7.9 8.1
expect hold_search 0.69 0.71
expect en_rise 349e-9 352e-9
expect band_found 14.9 15.1
expect lock_rise 579e-9 582e-9
expect lock_end -0.01 0.01
expect lol_end 0.69 0.71
expect hold_end 0.69 0.71
expect cal_fail_end -0.01 0.01
[ "$failed" -eq 0 ] || fail "$failed figures off"
echo "cosim: pass"
