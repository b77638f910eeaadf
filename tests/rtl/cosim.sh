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

cd "$build" || fail "cannot enter $build"

# Widen the shifts of ngspice's Verilator shim
# The stock shim sets and reads port bits with (1 << bit) on an int, which is undefined from bit
# 32 on and sign-extends bit 31 into the upper word, so din[33:0] would scramble clk, rst_n and
# enable. vlnggen takes the shim from ./src before its own, so a copy with 64-bit shifts goes there.
shim_dir=$(dirname "$(dirname "$(command -v ngspice)")")/share/ngspice/scripts/src
[ -f "$shim_dir/verilator_shim.cpp" ] || fail "no verilator_shim.cpp under $shim_dir"
echo "cosim: copying the Verilator shim from $shim_dir with 64-bit bit shifts"
rm -rf src
mkdir -p src
cp -r "$shim_dir/ngspice" "$shim_dir/verilator_main.cpp" src/ || fail "cannot copy the shim's sources"
sed 's/(1 << /((uint64_t)1 << /g' "$shim_dir/verilator_shim.cpp" > src/verilator_shim.cpp
widened=$(grep -c '(uint64_t)1 << ' src/verilator_shim.cpp)
[ "$widened" -gt 0 ] || fail "the shim's bit shifts were not found, so the widening no longer applies"
! grep -q '[^)]1 << ' src/verilator_shim.cpp || fail "an int shift is left in src/verilator_shim.cpp"

# Build the model library
# vlnggen names the library after the first argument ending in .v, hence the link.
echo "cosim: building dll_ctrl_cosim.so with ngspice vlnggen in $build"
rm -rf dll_ctrl_cosim_obj_dir dll_ctrl_cosim.so
ln -sf "$root/rtl/dll_ctrl_cosim.sv" dll_ctrl_cosim.v
ngspice vlnggen -- -j 1 --top-module dll_ctrl_cosim dll_ctrl_cosim.v "$root/rtl/dll_ctrl.sv" \
    > vlnggen.log 2>&1 || fail "vlnggen failed, see $build/vlnggen.log"
[ -f dll_ctrl_cosim.so ] || fail "vlnggen wrote no dll_ctrl_cosim.so, see $build/vlnggen.log"
grep -q -- "-I\.\./\./src" vlnggen.log || fail "vlnggen did not build with the widened shim in $build/src"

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

# The clock period is 10 ns and reset is released at 22 ns, so the search starts at 30 ns and
# ends in band 15 at 350 ns. The offset search from code 0 takes two trials against early =
# trim_fb[0] and ends at 890 ns, where near_hi steps once to band 14. The relock locks 77 cycles
# later. rail_hi at 2 us steps to band 13 and rail_lo at 3 us back to 14. The forced code 0x65
# reaches trim_fb from 4.0 us and trim_ref once its sign is set at 4.2 us. The word read after
# 4.6 us has no edge over s0..s7, which must end the lock.
expect first_trial 7.9 8.1
expect hold_search 0.69 0.71
expect en_rise 349e-9 352e-9
expect band_found 14.9 15.1
expect near_step 889e-9 892e-9
expect band_near 13.9 14.1
expect lock_rise 1659e-9 1662e-9
expect band_lock 13.9 14.1
expect code_lock -0.01 0.01
expect lol_rail_hi 0.69 0.71
expect band_rail_hi 12.9 13.1
expect lock_rail_hi 0.69 0.71
expect band_rail_lo 13.9 14.1
expect lock_rail_lo 0.69 0.71
expect fb_forced 100.9 101.1
expect ref_forced_fb -0.01 0.01
expect ref_forced 100.9 101.1
expect fb_forced_ref -0.01 0.01
expect ref_kept 100.9 101.1
expect lock_forced 0.69 0.71
expect lock_end -0.01 0.01
expect lol_end 0.69 0.71
expect hold_end 0.69 0.71
expect cal_fail_end -0.01 0.01
[ "$failed" -eq 0 ] || fail "$failed figures off"
echo "cosim: pass"
