#!/bin/bash
# Star, interpolator and mismatch benches
set -uo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
MEAS=${MEAS:-$ROOT/build/bin/meas}

mode=${1:-}
if [ $# -ne 1 ] || [[ ! $mode =~ ^(star|pi|mismatch)$ ]]; then
    echo "usage: bash bench/star.sh star|pi|mismatch, run through signoff (signoff sim signoff/jesspinedll.toml star --corner tt)" >&2
    exit 2
fi

# Check the corner set-up from signoff
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_WSCALE; do
    if [ -z "${!name:-}" ]; then
        echo "$mode: $name is not set; run this through signoff (signoff sim signoff/jesspinedll.toml $mode --corner tt)" >&2
        exit 2
    fi
done
INPUTS=("$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$ROOT/spice/dll_line.sp" "$ROOT/spice/dll_core.sp" "$ROOT/bench/lane.sp"
    "$ROOT/bench/star.sp" "$ROOT/bench/star_band.sp" "$ROOT/bench/star_lanes.sp" "$ROOT/bench/star_loads.sp" "$ROOT/bench/table_loads.sp" "$ROOT/bench/star.sh"
    "$ROOT/bench/star_lock.sh" "$ROOT/bench/draws.sh" "$ROOT/bench/trim.sp" "$ROOT/bench/trim_table.sh")
for file in "${INPUTS[@]}"; do
    [ -f "$file" ] || { echo "$mode: $file is missing" >&2; exit 2; }
done
command -v ngspice > /dev/null || { echo "$mode: ngspice is not on the PATH" >&2; exit 2; }
[ -x "$MEAS" ] || { echo "$mode: $MEAS is missing (make meas)" >&2; exit 2; }
for cell in dll_rx dll_stage dll_drv dll_branch dll_pfd dll_cp dll_bias dll_div8 dll_sample dll_load dll_pi dll_pi_load \
    dll_trim dll_arb dll_rail; do
    grep -qi "^\.subckt  *$cell " "$SIGNOFF_NETLIST" ||
        { echo "$mode: $cell is not in $SIGNOFF_NETLIST; list it in the bench's cells" >&2; exit 2; }
done
source "$ROOT/bench/draws.sh"

SEEDS=${SEEDS:-1}
JOBS=${JOBS:-$(( $(nproc) >= 4 ? 2 : 1 ))}
[[ $SEEDS =~ ^[1-9][0-9]*$ ]] || { echo "$mode: SEEDS must be a positive count, not '$SEEDS'" >&2; exit 2; }
[[ $JOBS =~ ^[1-9][0-9]*$ ]] || { echo "$mode: JOBS must be a positive count, not '$JOBS'" >&2; exit 2; }

# Take the runs, the band search and the lock search
source "$ROOT/bench/star_lock.sh"

# --- nominal lock ---

# and the full lane set's runs check the point or go on searching from it. At wscale 1 those
# runs also step the codes for the step table, and the light search goes on to 0.1 ps. At
# wscale 2 the search moves to the full set within a few ps.
nominal_measure() {
    local result starts="" light_dir table=0 handover="" light_tolerance=$NOMINAL_TOLERANCE
    local folder=$RUN/nominal TOLERANCE=$NOMINAL_TOLERANCE
    local vctrl current residual span_lock error slope per_ua dir
    rm -rf "$folder/final"
    mkdir -p "$folder"
    : > "$folder/nominal.log"
    note() { say "$*"; echo "$*" >> "$folder/nominal.log"; }

    band_search
    note "lock search in band $BAND from vctrl $START V with the interpolators' input stages alone"

    # Search with the light lane set
    if awk -v w="$WSCALE" 'BEGIN { exit !(w == 1) }'; then
        table=1; light_tolerance=$TABLE_TOLERANCE
    else
        handover=$NOMINAL_HANDOVER
    fi
    result=$(TOLERANCE=$light_tolerance HANDOVER=$handover lock_point 0 "$BAND" "$START" $START_SLOPE $START_PER_UA "$folder/light" light 0 \
        2> >(tee -a "$LOG" >&2)) || fail "the nominal circuit did not lock with the light lane set (see $LOG)"
    read -r vctrl current residual span_lock error slope per_ua light_dir <<< "$result"

    # Go on with the interpolators in place
    if (( table )); then
        starts=$(code_starts "$light_dir") || fail "no code starts from $light_dir"
        note "the full-set runs step the codes from $starts ps, $HOLD_PERIODS periods a code"
    else
        note "no step table at wscale $WSCALE: no row reads the interpolators at doubled wire loads"
    fi
    result=$(lock_point 0 "$BAND" "$vctrl" "$slope" "$per_ua" "$folder/full" full 0 "$starts" 2> >(tee -a "$LOG" >&2)) ||
        fail "the nominal circuit did not lock with the interpolators in place (see $LOG)"
    read -r vctrl current residual span_lock error slope per_ua dir <<< "$result"

    # Keep the results in files
    mkdir -p "$folder/final"
    cp -p "$dir/star.dat" "$dir/lock.dat" "$dir/far.meas" "$dir/star.inc" "$dir/run.log" "$folder/final/" ||
        fail "cannot copy the lock run from $dir"
    {
        echo "NOMINAL_BAND=$BAND"
        echo "NOMINAL_VCTRL=$vctrl"
        echo "NOMINAL_CURRENT=$current"
        echo "NOMINAL_RESIDUAL=$residual"
        echo "NOMINAL_SPAN=$span_lock"
        echo "NOMINAL_ERROR=$error"
        echo "NOMINAL_SLOPE=$slope"
        echo "NOMINAL_PER_UA=$per_ua"
        echo "NOMINAL_STARTS=\"$starts\""
        echo "NOMINAL_HOLD_PERIODS=$HOLD_PERIODS"
    } > "$folder/lock.env"
}

# Lock the nominal circuit in this run
nominal_lock() {
    local name
    nominal_measure

    # Read the results back
    source "$RUN/nominal/lock.env" || fail "cannot read $RUN/nominal/lock.env"
    for name in NOMINAL_BAND NOMINAL_VCTRL NOMINAL_CURRENT NOMINAL_RESIDUAL NOMINAL_SPAN NOMINAL_ERROR NOMINAL_SLOPE \
        NOMINAL_PER_UA NOMINAL_HOLD_PERIODS; do
        [[ ${!name:-} =~ ^-?[0-9.]+(e[-+]?[0-9]+)?$ ]] || fail "$RUN/nominal/lock.env has no number for $name"
    done
    NOMINAL_DIR=$RUN/nominal/final
    awk -v v="$NOMINAL_VCTRL" 'BEGIN { exit !(v < 0.25 || v > 0.45) }' &&
        say "note: the nominal lock point lies outside the control window of 0.25 to 0.45 V"
    say "nominal lock: band $NOMINAL_BAND, vctrl $NOMINAL_VCTRL V, residual pump current $NOMINAL_CURRENT uA" \
        "($NOMINAL_RESIDUAL ps), far-tap span $NOMINAL_SPAN ps, ph0 to ph8 error $NOMINAL_ERROR ps," \
        "slopes $NOMINAL_SLOPE uA/V and $NOMINAL_PER_UA ps/uA"
}

# Log the far tap's spacings at a lock run
far_spacings() {
    say "far-tap spacings at lock: $(awk '$1 ~ /^spacing_[0-7]_ps$/ { printf "%s ", $3 }' "$1/far.meas")ps"
}

# Phases of each tap, in the order of their names
tap_phases() {
    local prefix=$1 first=${2:-v(${1}0)}
    echo "v(${prefix}0),v(${prefix}1),v(${prefix}2),v(${prefix}3),v(${prefix}4),v(${prefix}5),v(${prefix}6),v(${prefix}7),$first"
}

# --- star: skew of the lane clocks at code 0 ---

star() {
    nominal_lock
    local dir=$NOMINAL_DIR k via skew
    far_spacings "$dir"
    "$MEAS" skew "$dir/lock.dat" --signals "v(lane0),v(lane1),v(lane2),v(lane3)" --input "v(ckin_p)" --via "v(tap0)" \
        --period "$PERIOD" --cycles "$CYCLES" --vdd "$VDD" > "$dir/skew.meas" || fail "meas skew failed on $dir/lock.dat"
    say "lane clocks: $(paste -sd' ' "$dir/skew.meas")"

    # Skew of each tap phase across the four taps
    for k in 0 1 2 3 4 5 6 7; do
        # Chain through earlier far-tap phases, never the same phase, since another tap's edge can come first
        via=()
        (( k < 1 )) || via=(--via "v(tap0)")
        (( k < 5 )) || via=(--via "v(tap0),v(tap4)")
        "$MEAS" skew "$dir/lock.dat" --signals "v(tap$k),v(ta$k),v(tb$k),v(tc$k)" --input "v(ckin_p)" "${via[@]}" \
            --period "$PERIOD" --cycles "$CYCLES" --vdd "$VDD" > "$dir/skew_ph$k.meas" || fail "meas skew failed on ph$k"
        skew=$(awk '$1 == "skew_ps" { print $3 }' "$dir/skew_ph$k.meas")
        say "ph$k across the taps: skew $skew ps"
    done
    awk '$1 == "skew_ps"' "$dir/skew.meas"

    # Take the step table from the same run, at wscale 1 alone. A failed table leaves the
    # interpolator's rows without a figure and keeps the skew.
    if [ -n "$NOMINAL_STARTS" ]; then
        ( steps ) || say "the step table failed; the interpolator rows get no figure from this run"
    else
        say "no step table at wscale $WSCALE: no row reads the interpolators at doubled wire loads"
    fi
}

# --- pi: step table over all 64 codes ---

pi() {
    nominal_lock
    [ -n "$NOMINAL_STARTS" ] || fail "the step table is taken at wscale 1 alone"
    steps
}

# Each lane holds a code for HOLD_PERIODS periods, and its codes change at the lane's own time, a
# quarter period before its first code's phase reaches the lane's tap. The last rising edge of
# each hold follows the change by a period and a quarter to a period and a half plus the delay
# from tap to lane clock, so it stays inside its hold while that delay is under half a period.
# The table is also taken from the first edge after each change, for the log alone, which shows
# how far an interpolator that has had no whole cycle at its new code is from settled.
steps() {
    local dir=$NOMINAL_DIR offset residual stop starts_s early_s hold_s lane
    local -a start_list
    offset=$("$MEAS" delay "$dir/lock.dat" "v(tap0)" "v(lane0)" --vdd "$VDD" | awk '$1 == "delay_ps" { print $3 }') ||
        fail "no delay from tap0 to lane0 in $dir/lock.dat"
    [ -n "$offset" ] || fail "no delay from tap0 to lane0 in $dir/lock.dat"
    (( $(awk -v d="$offset" -v p="$PERIOD" 'BEGIN { print (d < 0.5 * p) }') )) ||
        fail "the tap-to-lane delay of $offset ps leaves no time between code changes"
    read -r -a start_list <<< "$NOMINAL_STARTS"
    (( ${#start_list[@]} == 4 )) || fail "the nominal lock has no four code starts"
    stop=$(steps_stop "$NOMINAL_STARTS")
    say "code steps from $NOMINAL_STARTS ps, $NOMINAL_HOLD_PERIODS periods a code, tap to lane clock $offset ps"
    residual=$("$MEAS" mean "$dir/star.dat" "i(vcontrol)" --snap --from "$(calc "${start_list[0]} * 1e-12")" \
        --to "$(calc "(${start_list[0]} + 16 * $PERIOD) * 1e-12")" | awk '$1 == "mean" { printf "%.5f", $3 * 1e6 }')
    say "steps run: pump $residual uA over the first 16 cycles while the codes step"

    # Take the 64 steps, lane after lane, from the last edge of each hold
    hold_s=$(calc "$NOMINAL_HOLD_PERIODS * $PERIOD * 1e-12")
    starts_s=$(for lane in 0 1 2 3; do calc "${start_list[$lane]} * 1e-12"; done | paste -sd,)
    "$MEAS" steps "$dir/star.dat" --outputs "v(lane0),v(lane1),v(lane2),v(lane3)" --input "v(ckin_p)" \
        --period "$PERIOD" --start "$starts_s" --hold "$hold_s" --codes $CODES --vdd "$VDD" \
        > "$dir/steps.meas" || fail "meas steps failed on $dir/star.dat"
    [ "$(awk '$1 == "steps" { print $3 }' "$dir/steps.meas")" = 64 ] || fail "the lanes gave no 64 steps (see $dir/steps.meas)"

    # Take the same table from the first edge after each change
    early_s=$(for lane in 0 1 2 3; do calc "(${start_list[$lane]} - ($NOMINAL_HOLD_PERIODS - 1) * $PERIOD) * 1e-12"; done | paste -sd,)
    if "$MEAS" steps "$dir/star.dat" --outputs "v(lane0),v(lane1),v(lane2),v(lane3)" --input "v(ckin_p)" \
        --period "$PERIOD" --start "$early_s" --hold "$hold_s" --codes $CODES --vdd "$VDD" > "$dir/steps_first.meas"; then
        say "first edge after each change, not a figure: $(grep -E '^(step_max_ps|step_min_ps|dnl_steps|monotonic) = ' \
            "$dir/steps_first.meas" | paste -sd' ')"
        say "first-edge steps in ps from code 0: $(awk '$1 ~ /^step_[0-9]+_ps$/ { printf "%s ", $3 }' "$dir/steps_first.meas")"
    else
        say "the first-edge table could not be taken (see $dir/steps_first.meas)"
    fi
    say "steps in ps from code 0: $(awk '$1 ~ /^step_[0-9]+_ps$/ { printf "%s ", $3 }' "$dir/steps.meas")"
    grep -E '^(step_max_ps|step_min_ps|dnl_steps|inl_steps|monotonic) = ' "$dir/steps.meas" | tee -a "$LOG"
}

# --- mismatch: spacing at every tap over fixed seeds ---

# Each seed is calibrated as the logic calibrates it. At each trial code the seed is brought to
# its own lock point with the light lane set, aiming at zero pump current, and its own arbiter on
# transistors reads which detector input came first there. The search ends at the first sign
# change between adjacent codes and keeps the code that reads late, as the logic does. The full
# lane set's runs then lock at that code, and the spacings are read there. The arbiter is read
# at its winner latch over the last cycle of the lock window rather than through its clk_lg
# flop, since a lock run holds fewer than eight input cycles; the flop only registers the latch.
# Each next code is the one whose delay in the bench's own trim table, measured on the nominal
# cells in this run, cancels the last lock's error at the arbiter's inputs.
MAX_TRIALS=10
SPAN_SLOPE_GUESS=340    # ps/V that vctrl moves the far-tap span, for each trial's start

# Decision of the arbiter at the end of the lock window: 1 when fb came first. The latch holds
# the last decision, so it is read over the last picosecond of the window, and a level between
# the rails there is an error. Near the arbiter's flip point the latch can change from one cycle
# to the next, as the logic's majority of reads allows for; the bench takes the last decision.
arbiter_decision() {
    local dir=$1 level end
    end=$(calc "($CLOCK_AT + ($WARM + $CYCLES) * $PERIOD) * 1e-12")
    level=$("$MEAS" mean "$dir/lock.dat" "v(xcore.xarb.fb_won)" --from "$(calc "$end - 1e-12")" --to "$end" |
        awk '$1 == "mean" { print $3 }')
    [ -n "$level" ] || { echo "no arbiter latch level in $dir/lock.dat" >&2; return 1; }
    awk -v v="$level" -v vdd="$VDD" 'BEGIN {
        if (v > 0.9 * vdd) print 1; else if (v < 0.1 * vdd) print 0; else exit 1 }' ||
        { echo "the arbiter's latch sat at $level V at the end of the lock window in $dir" >&2; return 1; }
}

# Time of fb less ref at the arbiter's inputs over the lock window's last two fb edges, each
# against its nearest ref edge. The table's prediction aims at this error rather than the far
# tap's, since the stages between the taps and the arbiter (0.27 ps sigma at tt) would otherwise
# put the flip a few codes from the predicted code.
arbiter_inputs() {
    local dir=$1 end
    end=$(calc "($CLOCK_AT + ($WARM + $CYCLES) * $PERIOD) * 1e-12")
    awk -v end="$end" -v half="$(calc "$VDD / 2")" -v period="$(calc "$PERIOD * 1e-12")" '
        NR == 1 { for (i = 1; i <= NF; i++) { if ($i == "v(xcore.ref_mon)") r = i; if ($i == "v(xcore.fb_mon)") f = i }
                  if (!r || !f) exit 2; next }
        $1 > end { exit }
        NR > 2 {
            if (ref_last < half && $r >= half) ref[++nr] = t + ($1 - t) * (half - ref_last) / ($r - ref_last)
            if (fb_last < half && $f >= half) fb[++nf] = t + ($1 - t) * (half - fb_last) / ($f - fb_last)
        }
        { t = $1; ref_last = $r; fb_last = $f }
        END {
            if (nf < 3 || nr < 3) exit 1
            for (k = nf - 1; k <= nf; k++) {
                best = ""
                for (j = 1; j <= nr; j++) if (best == "" || (ref[j] - fb[k])^2 < (best - fb[k])^2) best = ref[j]
                if ((best - fb[k])^2 > (period / 2)^2) exit 1
                sum += fb[k] - best
            }
            printf "%.4f\n", sum / 2 * 1e12
        }' "$dir/lock.dat"
}

seed_lock() {
    local seed=$1 result vctrl slope per_ua error dir decision inputs answer code=0 trim_shift=0 trial
    local history=$RUN/seed$seed/trials.txt
    local -A lock_of
    mkdir -p "$RUN/seed$seed"
    echo "# code decision arbiter_inputs_ps" > "$history"
    vctrl=$START; slope=$START_SLOPE; per_ua=$START_PER_UA
    for (( trial = 1; trial <= MAX_TRIALS; trial++ )); do
        TRIM_CODE=$code
        vctrl=$(calc "$vctrl + $trim_shift / $SPAN_SLOPE_GUESS")
        result=$(lock_point "$seed" "$BAND" "$vctrl" "$slope" "$per_ua" "$RUN/seed$seed/code$code" light 0) || return 1
        read -r vctrl _ _ _ error slope per_ua dir <<< "$result"
        [ "$error" != lost ] || { echo "seed $seed: the far tap lost its cycles at code $code" >&2; return 1; }
        decision=$(arbiter_decision "$dir") || return 1
        inputs=$(arbiter_inputs "$dir") || { echo "seed $seed: no edge pairs at the arbiter's inputs in $dir/lock.dat" >&2; return 1; }
        lock_of[$code]=$vctrl
        echo "$code $decision $inputs" >> "$history"
        echo "seed $seed code $code: lock at vctrl $vctrl V, far-tap error $error ps, $inputs ps at the arbiter's" \
            "inputs, arbiter reads $([ "$decision" = 1 ] && echo "fb first" || echo "ref first")" >&2
        answer=$("$MEAS" calibrate "$history" --table "$TRIM_TABLE" --range 255) ||
            { echo "seed $seed: the offset search failed (see $history)" >&2; return 1; }
        if [ "$(awk '$1 == "done" { print $3 }' <<< "$answer")" = 1 ]; then
            code=$(awk '$1 == "code" { print $3 }' <<< "$answer")
            echo "seed $seed: offset code $code after $trial trials" >&2
            echo "$code $trial" > "$RUN/seed$seed/code"
            TRIM_CODE=$code
            lock_point "$seed" "$BAND" "${lock_of[$code]}" "$slope" "$per_ua" "$RUN/seed$seed/full" full 0
            return
        fi
        code=$(awk '$1 == "next_code" { print $3 }' <<< "$answer")
        trim_shift=$(awk '$1 == "next_shift_ps" { print $3 }' <<< "$answer")
        [ -n "$code" ] && [ -n "$trim_shift" ] || { echo "seed $seed: no next code from meas calibrate: $answer" >&2; return 1; }
    done
    echo "seed $seed: no sign change between adjacent codes in $MAX_TRIALS trials (see $history)" >&2
    return 1
}

mismatch() {
    local devices seed
    devices=$(draw_copies "$RUN/drawn" "$SIGNOFF_NETLIST" "$ROOT/spice/dll_line.sp" "$ROOT/spice/dll_core.sp" \
        "$ROOT/bench/lane.sp") || fail "the offsets could not be drawn"
    mv "$RUN/drawn/$(basename "$SIGNOFF_NETLIST")" "$RUN/drawn/whole_cells.spice" &&
        light_sampler "$RUN/drawn/whole_cells.spice" "$RUN/drawn/$(basename "$SIGNOFF_NETLIST")" "$DRAW_SIGMA" > /dev/null ||
        fail "the sampler's load copy of the drawn cells could not be written"
    say "$DRAW_SIGMA V sigma of threshold on $devices transistor lines, seeds 1 to $SEEDS, $JOBS runs at a time"
    band_search

    # Measure the trim table on the nominal cells
    source "$ROOT/bench/trim_table.sh"
    TRIM_TABLE=$RUN/trim/trim.tab
    say "trim table on the nominal cells at $FREQ_GHZ GHz"
    trim_table_run "$RUN/trim" "$PERIOD" || fail "trim table: $(cat "$RUN/trim/failed") (see $RUN/trim/run.log)"
    trim_table_write "$RUN/trim" "$PERIOD" "$TRIM_TABLE" "# corner $SIGNOFF_CORNER temp $SIGNOFF_TEMP run $RUN" ||
        fail "trim table: no table from $RUN/trim (see $RUN/trim/steps.err)"
    say "trim table: $(cat "$RUN/trim/check"), code 1 $(awk '$1 == 1 { print $2 }' "$TRIM_TABLE") ps and code 255" \
        "$(awk '$1 == 255 { print $2 }' "$TRIM_TABLE") ps from the tap"
    say "every seed searches in band $BAND from vctrl $START V with the light lane set, aiming at zero pump current," \
        "and calibrates its offset code on its own arbiter"

    # Lock every seed from the band search's estimate
    for seed in $(seq 1 "$SEEDS"); do
        while (( $(jobs -rp | wc -l) >= JOBS )); do wait -n; done
        ( seed_lock "$seed" > "$RUN/seed$seed.lock" 2> "$RUN/seed$seed.log" ) &
    done
    wait

    # Spacings at every tap of every seed
    local vctrl current residual span error dir tap worst_all=0 worst_seed worst_tap worst_seed_err code trials
    : > "$RUN/seeds.txt"
    say "seed  code  trials  vctrl_v   pump_ua   residual_ps  far_error_ps  worst_ps  tap"
    for seed in $(seq 1 "$SEEDS"); do
        cat "$RUN/seed$seed.log" >> "$LOG"
        [ -s "$RUN/seed$seed.lock" ] || fail "seed $seed did not lock (see $RUN/seed$seed.log)"
        read -r vctrl current residual span error _ _ dir < "$RUN/seed$seed.lock"
        read -r code trials < "$RUN/seed$seed/code"
        worst_seed_err=0; worst_tap=""
        for tap in tap ta tb tc; do
            "$MEAS" spacing "$dir/lock.dat" --phases "$(tap_phases $tap)" --period "$PERIOD" --cycles "$CYCLES" \
                --vdd "$VDD" --input "v(ckin_p)" > "$dir/spacing_$tap.meas" || fail "meas spacing failed on seed $seed, tap $tap"
            read -r worst_tap_err < <(awk '$1 == "worst_spacing_err_ps" { print $3 }' "$dir/spacing_$tap.meas")
            if awk -v a="$worst_tap_err" -v b="$worst_seed_err" 'BEGIN { exit !(a > b) }'; then
                worst_seed_err=$worst_tap_err; worst_tap=$tap
            fi
        done
        say "$(printf '%4d  %4d  %6d  %.5f  %8.4f  %11.4f  %12.4f  %8.4f  %s' "$seed" "$code" "$trials" "$vctrl" "$current" \
            "$residual" "$error" "$worst_seed_err" "$worst_tap")"
        echo "$seed $code $error $worst_seed_err" >> "$RUN/seeds.txt"
        if awk -v a="$worst_seed_err" -v b="$worst_all" 'BEGIN { exit !(a > b) }'; then
            worst_all=$worst_seed_err; worst_seed=$seed
        fi
    done
    say "worst spacing error $worst_all ps, seed ${worst_seed:-none}"
    awk '{ n++; s += $4; q += $4 * $4; e += $3 * $3; if ($3 > w || -$3 > w) w = ($3 < 0 ? -$3 : $3) }
        END { m = s / n; v = n > 1 ? (q - n * m * m) / (n - 1) : 0; if (v < 0) v = 0
              printf "spacing error over %d seeds: mean %.3f ps, sigma %.3f ps; far-tap static error after calibration: rms %.3f ps, worst %.3f ps\n",
                  n, m, sqrt(v), sqrt(e / n), w }' "$RUN/seeds.txt" | while read -r line; do say "$line"; done
    echo "spacing_err_ps = $worst_all"
    echo "seeds = $SEEDS"
}

say "$mode bench at $SIGNOFF_CORNER, $SIGNOFF_TEMP C, vdd $VDD V, wscale $WSCALE, $FREQ_GHZ GHz, in $RUN"
"$mode"

# Report the CPU time of every simulation and measurement of the bench
times > "$RUN/times"
say "CPU time of the bench's simulations: $(awk 'NR == 2 { print $1, "user,", $2, "system" }' "$RUN/times")"
