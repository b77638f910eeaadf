#!/bin/bash
# Supply ripple bench
set -uo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
MEAS=${MEAS:-$ROOT/build/bin/meas}
mode=ripple

# Check the corner set-up from signoff
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_WSCALE; do
    if [ -z "${!name:-}" ]; then
        echo "ripple: $name is not set; run this through signoff (signoff sim signoff/jesspinedll.toml ripple --corner tt)" >&2
        exit 2
    fi
done
for file in "$ROOT/bench/star.sh" "$ROOT/bench/star.sp" "$ROOT/bench/star_band.sp" "$ROOT/bench/star_loads.sp" \
    "$ROOT/bench/ripple.sp" "$ROOT/bench/draws.sh"; do
    [ -f "$file" ] || { echo "ripple: $file is missing" >&2; exit 2; }
done
command -v ngspice > /dev/null || { echo "ripple: ngspice is not on the PATH" >&2; exit 2; }
[ -x "$MEAS" ] || { echo "ripple: $MEAS is missing (make meas)" >&2; exit 2; }
source "$ROOT/bench/draws.sh"

# Take the star bench's runs, band search and lock search
# The block between its corner settings and its first bench is read as it stands, so that both
# benches lock the same way. Its run and search helpers need no copy.
library=$(sed -n '/^VDD=\$SIGNOFF_VDD/,/^# --- star: skew/p' "$ROOT/bench/star.sh")
grep -q '^lock_point()' <<< "$library" && grep -q '^band_search()' <<< "$library" ||
    { echo "ripple: the lock helpers were not found in bench/star.sh" >&2; exit 2; }
source <(echo "$library")

# Ripple at the pins and the measured span
RIPPLE_PP=0.020             # V at the IP's supply pins
RIPPLE_FREQUENCY=100e6
RIPPLE_GAIN=1.02            # pins over source at 100 MHz, from the supply network in the deck
SETTLE=2000                 # ps before the window, for the bias and the first cycles
WINDOW=20000                # ps, two ripple periods
JITTER_DIVISOR=200
PINS_SLACK=2                # mV of pins pp allowed either side of the ripple's own
TOLERANCE=$NOMINAL_TOLERANCE

say "ripple bench at $SIGNOFF_CORNER, $SIGNOFF_TEMP C, vdd $VDD V, wscale $WSCALE, $FREQ_GHZ GHz, in $RUN"

# Find the lock point without ripple
band_search
say "lock search in band $BAND from vctrl $START V with the interpolators' input stages alone"
result=$(lock_point 0 "$BAND" "$START" $START_SLOPE $START_PER_UA "$RUN/lock" light 0 2> >(tee -a "$LOG" >&2)) ||
    fail "the circuit did not lock without ripple (see $LOG)"
read -r VCTRL current residual span error _ <<< "$result"
say "lock point: band $BAND, vctrl $VCTRL V, pump $current uA ($residual ps), far-tap span $span ps, ph0 to ph8 error $error ps"

# Run the held deck once without ripple and once with it
# Copied from run_steps in bench/star.sh, for the ripple deck's own data file and end mark.
ripple_run() {
    local dir=$1 amplitude=$2 from to stop pattern="^error|timestep too small|aborted|interrupted|no such vector|cannot open|error on line"
    from=$(calc "$CLOCK_AT + $SETTLE")
    to=$(calc "$from + $WINDOW")
    stop=$(calc "$to + $TAIL * $PERIOD")
    write_include "$dir" 0 "$BAND" "$VCTRL" "$stop" light
    sed -i "s|^\.param max_step=.*|.param max_step=$(calc "$PERIOD / $JITTER_DIVISOR")p|" "$dir/star.inc"
    {
        echo ".param ripple_amplitude=$amplitude ripple_frequency=$RIPPLE_FREQUENCY ripple_phase=0"
        echo ".param window_from=${from}p window_to=${to}p"
    } > "$dir/ripple.inc"
    (cd "$dir" && ngspice -b "$ROOT/bench/ripple.sp" > run.log 2>&1) || { echo "ngspice exited non-zero"; return 1; }
    if tr '\r' '\n' < "$dir/run.log" | grep -qiE "$pattern|operating point could not"; then
        tr '\r' '\n' < "$dir/run.log" | grep -iE "$pattern|operating point could not" | head -n 2
        return 1
    fi
    grep -q "^ripple run complete" "$dir/run.log" || { echo "no end mark"; return 1; }
    [ -s "$dir/ripple.dat" ] || { echo "no data"; return 1; }
}

# Pins pp of a run, in mV
pins_pp() {
    awk '$1 == "pins_pp_mv" && $2 == "=" { print $3; found = 1 } END { exit !found }' "$1/run.log"
}

# Peak-to-peak of one phase's delay from its own input edge, in ps
# Each phase follows its own input cycle through earlier far-tap phases, so that no hop is longer than a period.
delay_pp() {
    local dir=$1 signal=$2 index=$3 from to via=()
    from=$(calc "($CLOCK_AT + $SETTLE) * 1e-12")
    to=$(calc "($CLOCK_AT + $SETTLE + $WINDOW) * 1e-12")
    (( index < 1 )) || via=(--via "v(tap0)")
    (( index < 5 )) || via=(--via "v(tap0),v(tap4)")
    [ "$signal" != "v(tap0)" ] || via=()
    [ "$signal" != "v(tap4)" ] || via=(--via "v(tap0)")
    "$MEAS" delay "$dir/ripple.dat" "v(ckin_p)" "$signal" --input "v(ckin_p)" "${via[@]}" --vdd "$VDD" \
        --from "$from" --to "$to" --spread 100 > "$dir/delay.meas" 2> "$dir/delay.err" || return 1
    awk '$1 == "delay_max_ps" { high = $3 } $1 == "delay_min_ps" { low = $3 }
        END { if (high == "" || low == "") exit 1; printf "%.4f\n", high - low }' "$dir/delay.meas"
}

amplitude=$(calc "$RIPPLE_PP / 2 / $RIPPLE_GAIN")
for case in clean ripple; do
    level=0
    [ "$case" = clean ] || level=$amplitude
    say "$case run: source amplitude $level V, $(calc "$WINDOW / 1000") ns window after $(calc "$SETTLE / 1000") ns"
    reason=$(ripple_run "$RUN/$case" "$level") || fail "the $case run failed: $reason (see $RUN/$case/run.log)"
    pp=$(pins_pp "$RUN/$case") || fail "no pins pp in $RUN/$case/run.log"
    say "$case run: pins pp $pp mV, $(analysis_time "$RUN/$case") s"
    declare "PINS_$case=$pp"
done
awk -v p="$PINS_ripple" -v t=$RIPPLE_PP -v s=$PINS_SLACK 'BEGIN { d = p - 1000 * t; exit !(d * d <= s * s) }' ||
    fail "the pins' ripple is $PINS_ripple mV pp, not $(calc "1000 * $RIPPLE_PP") mV within $PINS_SLACK mV"

# Take every phase of every tap
say "added pp jitter is the rippled run's pp of edge less own input edge, less the clean run's pp of the same phase"
worst=""; worst_signal=""
for tap in tap ta tb tc; do
    for index in 0 1 2 3 4 5 6 7; do
        signal="v($tap$index)"
        clean=$(delay_pp "$RUN/clean" "$signal" "$index") || fail "meas delay failed on $signal, clean run: $(cat "$RUN/clean/delay.err")"
        rippled=$(delay_pp "$RUN/ripple" "$signal" "$index") || fail "meas delay failed on $signal, rippled run: $(cat "$RUN/ripple/delay.err")"
        added=$(calc "$rippled - $clean")
        say "$signal: pp $rippled ps with ripple, $clean ps without, added $added ps"
        if [ -z "$worst" ] || awk -v a="$added" -v b="$worst" 'BEGIN { exit !(a > b) }'; then
            worst=$added; worst_signal=$signal
        fi
    done
done
[ -n "$worst" ] || fail "no phase was measured"

say "worst phase $worst_signal, pins pp $PINS_ripple mV with ripple and $PINS_clean mV without"
times > "$RUN/times"
say "CPU time of the bench's simulations: $(awk 'NR == 2 { print $1, "user,", $2, "system" }' "$RUN/times")"
echo "jitter_pp_ps = $worst"
echo "pins_pp_mv = $PINS_ripple"
