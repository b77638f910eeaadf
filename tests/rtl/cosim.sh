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

# Build the model library
bash "$root/bench/cosim_build.sh" "$build" || fail "the d_cosim library could not be built"
cd "$build" || fail "cannot enter $build"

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
# trim_fb[0] and ends at 890 ns. near_hi, held high throughout, steps nothing, and lock follows
# 15 cycles later. rail_hi at 2 us steps to band 14 and rail_lo at 3 us back to 15. The forced magnitude 0xe5
# reaches trim_fb from 4.0 us and trim_ref once its sign is set at 4.2 us. The word read after
# 4.6 us has no edge over s0..s7, which must end the lock.
expect first_trial 7.9 8.1
expect hold_search 0.69 0.71
expect en_rise 349e-9 352e-9
expect band_found 14.9 15.1
expect hold_near -0.01 0.01
expect band_near 14.9 15.1
expect lock_rise 1039e-9 1042e-9
expect band_lock 14.9 15.1
expect code_lock -0.01 0.01
expect lol_rail_hi 0.69 0.71
expect band_rail_hi 13.9 14.1
expect lock_rail_hi 0.69 0.71
expect band_rail_lo 14.9 15.1
expect lock_rail_lo 0.69 0.71
expect fb_forced 228.9 229.1
expect ref_forced_fb -0.01 0.01
expect ref_forced 228.9 229.1
expect fb_forced_ref -0.01 0.01
expect ref_kept 228.9 229.1
expect lock_forced 0.69 0.71
expect lock_end -0.01 0.01
expect lol_end 0.69 0.71
expect hold_end 0.69 0.71
expect cal_fail_end -0.01 0.01
[ "$failed" -eq 0 ] || fail "$failed figures off"
echo "cosim: pass"
