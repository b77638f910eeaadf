#!/bin/bash
# Supply ripple bench
set -uo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
MEAS=${MEAS:-$ROOT/build/bin/meas}
mode=ripple

# Bands and lane set of the held runs
# RIPPLE_BANDS lists "search" (the band that the search picks, the row's figure) and "next" (the
# next slower band). RIPPLE_LANES=far keeps the far tap's branches and loads and lumps the other
# three taps' branches as the table decks do, light keeps every tap with the interpolators' input
# stages, and full runs the interpolators and lane clocks.
RIPPLE_BANDS=${RIPPLE_BANDS:-search}
RIPPLE_LANES=${RIPPLE_LANES:-far}

# Check the corner set-up from signoff and the settings
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_WSCALE; do
    if [ -z "${!name:-}" ]; then
        echo "ripple: $name is not set; run this through signoff (signoff sim signoff/jesspinedll.toml ripple --corner tt)" >&2
        exit 2
    fi
done
[[ $RIPPLE_BANDS =~ ^(search|next)( (search|next))*$ ]] ||
    { echo "ripple: RIPPLE_BANDS must list search and next, not '$RIPPLE_BANDS'" >&2; exit 2; }
[[ $RIPPLE_LANES =~ ^(far|light|full)$ ]] || { echo "ripple: RIPPLE_LANES must be far, light or full, not '$RIPPLE_LANES'" >&2; exit 2; }
for file in "$ROOT/bench/star_lock.sh" "$ROOT/bench/star.sp" "$ROOT/bench/star_band.sp" "$ROOT/bench/star_loads.sp" \
    "$ROOT/bench/star_lanes.sp" "$ROOT/bench/ripple.sp" "$ROOT/bench/draws.sh" "$ROOT/bench/table_loads.sp" \
    "$ROOT/spice/dll_core.sp"; do
    [ -f "$file" ] || { echo "ripple: $file is missing" >&2; exit 2; }
done
command -v ngspice > /dev/null || { echo "ripple: ngspice is not on the PATH" >&2; exit 2; }
[ -x "$MEAS" ] || { echo "ripple: $MEAS is missing (make meas)" >&2; exit 2; }
source "$ROOT/bench/draws.sh"

# Take the star benches' runs, band search and lock search
source "$ROOT/bench/star_lock.sh"

# Ripple at the pins and the held run's stretches
# Input cycles are counted from the first input edge at CLOCK_AT. The divider repeats its load
# on the line every 8 cycles, so the clean stretch spans 8 and is the reference of each phase.
# The ripple starts once the clean stretch's last edges have reached ph8, and one ripple period
# is measured after the supply network has settled. 48 cycles at 4.8 GHz are exactly one 100 MHz
# period, so a longer window samples the same ripple phases again.
RIPPLE_PP=0.020             # V at the IP's supply pins
RIPPLE_FREQUENCY=100e6
RIPPLE_GAIN=1.02            # pins over source at 100 MHz, from the supply network in the deck
CLEAN_FIRST=10              # first clean cycle, 2 ns in
CLEAN_CYCLES=8
SUPPLY_SETTLE=3000          # ps from the ripple's start to the measured period
MEASURED_CYCLES=48
# The largest step is a hundred and twentieth of the period. At ss and -40 C it gave 4.83 ps,
# against 4.79 ps at 1/200 and 4.73 ps at 1/80, and 1/200 took 1.6 times the CPU.
JITTER_DIVISOR=120
PINS_SLACK=2                # mV of pins pp allowed either side of the ripple's own
LIMIT=6                     # ps, for the margin in the log
TOLERANCE=$NOMINAL_TOLERANCE

# Write the far-tap core and its loads
# Each phase's three other branches become one table_other_branches, and the other taps' monitor
# loads and interpolator input stages are left out, so their nets keep only the shunts.
FAR_CORE=$RUN/cells/dll_core_far.sp
FAR_LOADS=$RUN/cells/far_loads.sp
far_cells() {
    local counts
    counts=$(awk -v out="$FAR_CORE" '
        /^xbr[0-8][abc] / { if ($1 ~ /a$/) printf "xother%s %s vss table_other_branches\n", substr($1, 4, 1), $2 > out; branches++; next }
        /^xld[abc][0-8][ab] / || /^xpil8[abc] / { loads++; next }
        { print > out }
        END { print branches + 0, loads + 0 }' "$ROOT/spice/dll_core.sp") || return 1
    [ "$counts" = "27 57" ] || { echo "$counts branches and loads replaced in dll_core, 27 and 57 expected"; return 1; }
    grep -E '^xpil0[0-7] tap[0-7] ' "$ROOT/bench/star_loads.sp" > "$FAR_LOADS"
    [ "$(wc -l < "$FAR_LOADS")" = 8 ] || { echo "no 8 far-tap loads in bench/star_loads.sp"; return 1; }
}
if [ "$RIPPLE_LANES" = far ]; then
    reason=$(far_cells) || fail "the far-tap core could not be written: $reason"
    TAPS="tap"
else
    TAPS="tap ta tb tc"
fi

say "ripple bench at $SIGNOFF_CORNER, $SIGNOFF_TEMP C, vdd $VDD V, wscale $WSCALE, $FREQ_GHZ GHz, bands: $RIPPLE_BANDS," \
    "$RIPPLE_LANES lane set, in $RUN"

# Set the stretches in ps
ripple_on=$(calc "$CLOCK_AT + ($CLEAN_FIRST + $CLEAN_CYCLES - 1 + $TAIL) * $PERIOD")
first_measured=$(awk -v on=$ripple_on -v s=$SUPPLY_SETTLE -v p=$PERIOD \
    -v at=$CLOCK_AT 'BEGIN { x = (on + s - at) / p; n = int(x); if (n < x - 1e-3) n++; print n }')
clean_from=$(calc "$CLOCK_AT + ($CLEAN_FIRST - 0.5) * $PERIOD")
clean_to=$(calc "$CLOCK_AT + ($CLEAN_FIRST + $CLEAN_CYCLES - 0.5) * $PERIOD")
window_from=$(calc "$CLOCK_AT + ($first_measured - 0.5) * $PERIOD")
window_to=$(calc "$CLOCK_AT + ($first_measured + $MEASURED_CYCLES - 0.5) * $PERIOD")
pins_from=$(calc "$ripple_on + $SUPPLY_SETTLE")
pins_to=$(calc "$pins_from + 1e12 / $RIPPLE_FREQUENCY")
stop=$(calc "$CLOCK_AT + ($first_measured + $MEASURED_CYCLES - 1 + $TAIL) * $PERIOD")

# Run the held deck once: clean stretch, then the ripple
# An operating point that fails runs once more with the shunts at 10 Mohm, as in the star benches.
held_run() {
    local dir=$1 vctrl=$2 band=$3 amplitude=$4 pattern="^error|timestep too small|aborted|interrupted|no such vector|cannot open|error on line|measure.*fail"
    write_include "$dir" 0 "$band" "$vctrl" "$stop" "$RIPPLE_LANES"
    sed -i "s|^\.param max_step=.*|.param max_step=$(calc "$PERIOD / $JITTER_DIVISOR")p|" "$dir/star.inc"
    if [ "$RIPPLE_LANES" = far ]; then
        sed -i "s|^\.include .*/spice/dll_core\.sp\$|.include $FAR_CORE|" "$dir/star.inc"
        grep -qxF ".include $FAR_CORE" "$dir/star.inc" || { echo "the far-tap core is not in $dir/star.inc"; return 1; }
        echo ".include $FAR_LOADS" > "$dir/lanes.inc"
    fi
    {
        echo ".param ripple_amplitude=$amplitude ripple_frequency=$RIPPLE_FREQUENCY ripple_phase=0 ripple_on=${ripple_on}p"
        echo ".param clean_from=${clean_from}p clean_to=${clean_to}p window_from=${pins_from}p window_to=${pins_to}p"
        echo ".param far_only=$([ "$RIPPLE_LANES" = far ] && echo 1 || echo 0)"
    } > "$dir/ripple.inc"
    (cd "$dir" && ngspice -b "$ROOT/bench/ripple.sp" > run.log 2>&1) || { echo "ngspice exited non-zero"; return 1; }
    if grep -qi "operating point could not" "$dir/run.log"; then
        echo "$mode: the operating point failed in $dir at $SHUNT ohm of shunt, running again at $SHUNT_RETRY ohm" >&2
        echo "operating point at $SHUNT_RETRY ohm of shunt: $dir" >> "$LOG"
        sed -i "s|^\.option rshunt=.*|.option rshunt=$SHUNT_RETRY|" "$dir/star.inc"
        (cd "$dir" && ngspice -b "$ROOT/bench/ripple.sp" > run.log 2>&1) || { echo "ngspice exited non-zero"; return 1; }
    fi
    if tr '\r' '\n' < "$dir/run.log" | grep -qiE "$pattern|operating point could not"; then
        tr '\r' '\n' < "$dir/run.log" | grep -iE "$pattern|operating point could not" | head -n 2
        return 1
    fi
    grep -q "^ripple run complete" "$dir/run.log" || { echo "no end mark"; return 1; }
    [ -s "$dir/ripple.dat" ] || { echo "no data"; return 1; }
}

# Read a figure that the deck printed
deck_figure() {
    awk -v name="$2" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }' "$1/run.log"
}

# Peak-to-peak of one phase's delay from its own input edge over a stretch, in ps
# Each phase follows its own input cycle through earlier far-tap phases, so that no hop is longer than a period.
delay_pp() {
    local dir=$1 signal=$2 index=$3 from=$4 to=$5 name=$6 via=()
    (( index < 1 )) || via=(--via "v(tap0)")
    (( index < 5 )) || via=(--via "v(tap0),v(tap4)")
    [ "$signal" != "v(tap0)" ] || via=()
    [ "$signal" != "v(tap4)" ] || via=(--via "v(tap0)")
    "$MEAS" delay "$dir/ripple.dat" "v(ckin_p)" "$signal" --input "v(ckin_p)" "${via[@]}" --vdd "$VDD" \
        --from "$(calc "$from * 1e-12")" --to "$(calc "$to * 1e-12")" --spread 100 > "$dir/$name.meas" 2> "$dir/$name.err" || return 1
    awk -v want="$7" -v err="$dir/$name.err" '
        $1 == "delay_max_ps" { high = $3 } $1 == "delay_min_ps" { low = $3 } $1 == "delay_count" { count = $3 }
        END {
            if (high == "" || low == "") { print "no delay_max_ps or delay_min_ps" > err; exit 1 }
            if (count != want) { print count " edges in the stretch, " want " expected" > err; exit 1 }
            printf "%.4f\n", high - low }' "$dir/$name.meas"
}

# Lock one band and measure its added jitter; sets FIGURE, WORST, PINS and VCTRL
band_case() {
    local case=$1 band=$2 start=$3 result current residual span error dir=$RUN/$1
    local amplitude tap index signal clean rippled added cpu_before cpu_after
    mkdir -p "$dir"
    times > "$dir/times_start"
    say "$case: lock search in band $band from vctrl $start V with the interpolators' input stages alone"
    if ! result=$(lock_point 0 "$band" "$start" $START_SLOPE $START_PER_UA "$dir/lock" light 0 2> >(tee -a "$LOG" >&2)); then
        say "summary: $SIGNOFF_CORNER $SIGNOFF_TEMP C, $case band $band, no lock point without ripple, no figure"
        fail "$case: band $band did not lock without ripple (see $LOG)"
    fi
    read -r VCTRL current residual span error _ <<< "$result"
    awk -v v="$VCTRL" 'BEGIN { exit !(v < 0.25 || v > 0.45) }' &&
        say "$case: note that the lock point lies outside the control window of 0.25 to 0.45 V"
    say "$case: lock point band $band, vctrl $VCTRL V, pump $current uA ($residual ps), far-tap span $span ps," \
        "ph0 to ph8 error $error ps"

    # Run the held deck
    amplitude=$(calc "$RIPPLE_PP / 2 / $RIPPLE_GAIN")
    say "$case: held run of $(calc "$stop / 1000") ns on the $RIPPLE_LANES lane set, clean cycles $CLEAN_FIRST to" \
        "$((CLEAN_FIRST + CLEAN_CYCLES - 1)), source amplitude $amplitude V from $(calc "$ripple_on / 1000") ns," \
        "cycles $first_measured to $((first_measured + MEASURED_CYCLES - 1)) measured"
    reason=$(held_run "$dir/held" "$VCTRL" "$band" "$amplitude") || fail "$case: the held run failed: $reason (see $dir/held/run.log)"
    PINS=$(deck_figure "$dir/held" pins_pp_mv) || fail "$case: no pins pp in $dir/held/run.log"
    clean=$(deck_figure "$dir/held" clean_pp_mv) || fail "$case: no clean pins pp in $dir/held/run.log"
    PINS=$(printf '%.3f' "$PINS"); clean=$(printf '%.3f' "$clean")
    say "$case: pins pp $PINS mV over the measured period and $clean mV over the clean stretch, $(analysis_time "$dir/held") s"
    awk -v p="$PINS" -v t=$RIPPLE_PP -v s=$PINS_SLACK 'BEGIN { d = p - 1000 * t; exit !(d * d <= s * s) }' ||
        fail "$case: the pins' ripple is $PINS mV pp, not $(calc "1000 * $RIPPLE_PP") mV within $PINS_SLACK mV"

    # Take every phase of every tap in the deck
    [ "$RIPPLE_LANES" != far ] || say "$case: the other taps are lumped, so the far tap's phases alone are measured"
    FIGURE=""; WORST=""
    for tap in $TAPS; do
        for index in 0 1 2 3 4 5 6 7; do
            signal="v($tap$index)"
            clean=$(delay_pp "$dir/held" "$signal" "$index" "$clean_from" "$clean_to" clean $CLEAN_CYCLES) ||
                fail "$case: meas delay failed on $signal over the clean stretch: $(cat "$dir/held/clean.err") (see $dir/held/clean.meas)"
            rippled=$(delay_pp "$dir/held" "$signal" "$index" "$window_from" "$window_to" rippled $MEASURED_CYCLES) ||
                fail "$case: meas delay failed on $signal over the rippled period: $(cat "$dir/held/rippled.err") (see $dir/held/rippled.meas)"
            added=$(calc "$rippled - $clean")
            say "$case: $signal pp $rippled ps with ripple, $clean ps clean, added $added ps"
            if [ -z "$FIGURE" ] || awk -v a="$added" -v b="$FIGURE" 'BEGIN { exit !(a > b) }'; then
                FIGURE=$added; WORST=$signal
            fi
        done
    done
    [ -n "$FIGURE" ] || fail "$case: no phase was measured"
    times > "$dir/times_end"
    cpu_before=$(cpu_seconds "$dir/times_start")
    cpu_after=$(cpu_seconds "$dir/times_end")
    say "$case: added jitter $FIGURE ps at $WORST, $(calc "$LIMIT - $FIGURE") ps short of the $LIMIT ps limit" \
        "($(printf '%.1f' "$(calc "100 * ($LIMIT - $FIGURE) / $LIMIT")")% margin)"
    say "summary: $SIGNOFF_CORNER $SIGNOFF_TEMP C, $case band $band, vctrl $VCTRL V, jitter_pp_ps $FIGURE, worst $WORST," \
        "pins $PINS mV, $RIPPLE_LANES lanes, CPU $(printf '%.2f' "$(calc "($cpu_after - $cpu_before) / 60")") min"
}

# CPU seconds of the finished simulations and measurements in the shell's times
cpu_seconds() {
    awk 'NR == 2 { split($1, a, /[ms]/); split($2, b, /[ms]/); print a[1] * 60 + a[2] + b[1] * 60 + b[2] }' "$1"
}

# Choose the band as the calibration does, then measure each band asked for
band_search
times > "$RUN/times_band_search"
say "band search: CPU $(calc "$(cpu_seconds "$RUN/times_band_search") / 60") min"
searched=$BAND
for case in $RIPPLE_BANDS; do
    if [ "$case" = search ]; then
        band_case search "$searched" "$START"
        echo "jitter_pp_ps = $FIGURE"
        echo "pins_pp_mv = $PINS"
        continue
    fi

    # The next slower band starts from its own span at the hold level
    next=$((searched + 1))
    (( next <= 15 )) || fail "band $searched is the slowest, so there is no next band"
    if [ -z "${BAND_SPANS[$next]:-}" ]; then
        span=$(band_run "$next" "$(calc "0.56 * $VDD")") || fail "band $next: $(cat "$RUN/band$next/failed") (see $RUN/band$next/run.log)"
        BAND_SPANS[$next]=$span
        say "band $next: far-tap span $span ps at the hold level"
    fi
    band_case next "$next" "$(band_start "${BAND_SPANS[$next]}")"
    echo "jitter_next_pp_ps = $FIGURE"
    echo "pins_next_pp_mv = $PINS"
done

times > "$RUN/times"
say "CPU time of the bench's simulations: $(awk 'NR == 2 { print $1, "user,", $2, "system" }' "$RUN/times")"
