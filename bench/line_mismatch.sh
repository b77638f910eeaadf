#!/bin/bash
# Line mismatch bench
set -uo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
ROOT=${ROOT:-$(cd "$here/.." && pwd)}

# Take the corner set-up from signoff
if [ -z "${SIGNOFF_HEADER:-}" ] || [ -z "${SIGNOFF_NETLIST:-}" ] || [ -z "${SIGNOFF_DIR:-}" ]; then
    echo "line_mismatch: run it through signoff: signoff sim signoff/jesspinedll.toml line_mismatch --corner tt (or make line-mismatch CORNER=tt)" >&2
    exit 2
fi

fail() { echo "line_mismatch: $*" >&2; exit 1; }

# Check the tools and inputs
command -v ngspice > /dev/null || fail "ngspice is not on the path"
MEAS=${MEAS:-$ROOT/build/bin/meas}
[ -x "$MEAS" ] || fail "the measurement tool $MEAS is missing (make meas)"
for f in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$ROOT/spice/dll_line.sp" "$ROOT/bench/line_mismatch.sp"; do
    [ -f "$f" ] || fail "$f is missing"
done
grep -qi '^\.subckt  *dll_load ' "$SIGNOFF_NETLIST" || fail "the cell netlist has no dll_load for the monitor loads"
VDD=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
SEEDS=${SEEDS:-20}
JOBS=${JOBS:-1}
FREQ_GHZ=${FREQ_GHZ:-4.8}
[[ $SEEDS =~ ^[1-9][0-9]*$ ]] || fail "SEEDS must be a positive count, not '$SEEDS'"
[[ $JOBS =~ ^[1-9][0-9]*$ ]] || fail "JOBS must be a positive count, not '$JOBS'"
PERIOD=$(awk -v f="$FREQ_GHZ" 'BEGIN { if (f + 0 <= 0) exit 1; printf "%.3f", 1000 / f }') ||
    fail "FREQ_GHZ must be a positive frequency, not '$FREQ_GHZ'"
SIGMA=0.01      # V of threshold offset on every transistor
WARM=3          # input cycles before the measured ones
CYCLES=3        # measured cycles
TOLERANCE=1     # ps between the far tap's span and the period
WINDOW_LOW=0.25 # V, the control window's slow end
WINDOW_HIGH=0.45
LOST_STEP=0.03  # V up from a run whose phases lose their cycles
MAX_RUNS=12     # runs a seed may take to lock
LOG=$SIGNOFF_DIR/line_mismatch.log
: > "$LOG"
note() { echo "$*" | tee -a "$LOG" >&2; }

# Draw a threshold offset for every transistor instance, in every subcircuit
[ -f "$ROOT/bench/draws.sh" ] || fail "$ROOT/bench/draws.sh is missing"
source "$ROOT/bench/draws.sh"
DRAW_SIGMA=$SIGMA
draw_copies "$SIGNOFF_DIR/drawn" "$SIGNOFF_NETLIST" "$ROOT/spice/dll_line.sp" > /dev/null ||
    fail "the offsets could not be drawn"

# Write and run one point: seed 0 is the circuit without offsets
# Takes the run folder, seed, band and vctrl, and prints the far tap's span. Returns 2 when the
# simulation ran but the phases did not follow the input cycle by cycle.
run_point() {
    local dir=$1 seed=$2 band=$3 vctrl=$4 cells line stop end
    mkdir -p "$dir"
    if (( seed == 0 )); then
        cells=$SIGNOFF_NETLIST; line=$ROOT/spice/dll_line.sp
    else
        cells=$SIGNOFF_DIR/drawn/$(basename "$SIGNOFF_NETLIST"); line=$SIGNOFF_DIR/drawn/dll_line.sp
    fi
    stop=$(awk -v p="$PERIOD" -v n=$((WARM + CYCLES)) 'BEGIN {printf "%.0f", (n + 2.5) * p}')

    # The first seed option wins in ngspice, so it goes ahead of the corner header
    {
        echo "* line mismatch bench, seed $seed, band $band, vctrl $vctrl"
        (( seed > 0 )) && echo ".option seed=$seed"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $cells"
        echo ".include $line"
        echo ".param vctrl=$vctrl period=${PERIOD}p"
        for bit in 0 1 2 3; do echo ".param band$bit=$(( (band >> bit) & 1 ))"; done
        echo ".include $ROOT/bench/line_mismatch.sp"
        # A 10 Gohm shunt on every node keeps the operating point from ending in NaN at the cold corners
        echo ".option method=trap rshunt=1e9"
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "tran 1p ${stop}p 0 2p"
        echo "let input = v(ck_p) - v(ck_n)"
        for k in $(seq 0 8); do echo "let phase$k = v(ph${k}_p) - v(ph${k}_n)"; done
        echo -n "wrdata point.txt v(ck_p) input"
        for k in $(seq 0 8); do echo -n " phase$k v(ph${k}_p)"; done
        for k in $(seq 0 8); do echo -n " v(tap$k)"; done
        echo ""
        echo "quit"
        echo ".endc"
        echo ".end"
    } > "$dir/point.sp"

    rm -f "$dir/point.txt"
    (cd "$dir" && ngspice -b point.sp > point.log 2>&1) || { echo "line_mismatch: ngspice failed in $dir" >&2; return 1; }
    if grep -qi 'timestep too small\|aborted' "$dir/point.log"; then
        echo "line_mismatch: the transient in $dir aborted" >&2; return 1
    fi
    [ -s "$dir/point.txt" ] || { echo "line_mismatch: $dir wrote no data" >&2; return 1; }
    end=$(tail -n 1 "$dir/point.txt" | awk '{printf "%.0f", $1 * 1e12}')
    (( end >= stop - 1 )) || { echo "line_mismatch: the transient in $dir ended at $end ps, before $stop ps" >&2; return 1; }

    # Measure the spacings at the line's differential outputs, at ph_p alone and at the far taps
    local phases single taps line_out single_out tap_out
    phases=$(seq 0 8 | sed 's/.*/phase&/' | paste -sd,)
    single=$(seq 0 8 | sed 's/.*/v(ph&_p)/' | paste -sd,)
    taps=$(seq 0 8 | sed 's/.*/v(tap&)/' | paste -sd,)
    line_out=$("$MEAS" spacing "$dir/point.txt" --phases "$phases" --period "$PERIOD" --cycles $CYCLES \
        --level 0 --input input) || return 2
    single_out=$("$MEAS" spacing "$dir/point.txt" --phases "$single" --period "$PERIOD" --cycles $CYCLES \
        --vdd "$VDD" --input 'v(ck_p)') || return 2
    tap_out=$("$MEAS" spacing "$dir/point.txt" --phases "$taps" --period "$PERIOD" --cycles $CYCLES \
        --vdd "$VDD" --input 'v(ck_p)') || return 2
    awk '$1 ~ /^spacing_[0-7]_ps$/ {print $3}' <<< "$line_out" > "$dir/line_spacings"
    awk '$1 ~ /^spacing_[0-7]_ps$/ {print $3}' <<< "$single_out" > "$dir/single_spacings"
    awk '$1 ~ /^spacing_[0-7]_ps$/ {print $3}' <<< "$tap_out" > "$dir/tap_spacings"
    for name in line single tap; do
        [ "$(wc -l < "$dir/${name}_spacings")" = 8 ] || { echo "line_mismatch: $dir gave no eight $name spacings" >&2; return 1; }
    done
    awk '{s += $1} END {printf "%.3f\n", s}' "$dir/tap_spacings"
}

# Bring one seed's far-tap span to the period inside the control window
# Newton steps on the latest slope run until the period is bracketed, then the Illinois form of
# regula falsi takes over, because the span bends too much over the window for a plain secant
# to settle in a few runs. A run whose phases lose their cycles counts as too slow.
# Prints "locked vctrl span slope", or "unreached vctrl span" when the window's end that should
# reach the period does not. Returns 1 when a simulation fails or the runs are used up.
lock_seed() {
    local seed=$1 band=$2 vctrl=$3 slope=$4 known=${5:-} dir=$SIGNOFF_DIR/seed$1
    local run span status result residual next
    local slow_v="" slow_r="" fast_v="" fast_r="" last_v="" last_s="" last_side=""
    mkdir -p "$dir"
    for (( run = 1; run <= MAX_RUNS; run++ )); do

        # Run the point, or take the known one
        if (( run == 1 )) && [ -n "$known" ]; then
            rm -rf "$dir/run1"; cp -r "$known" "$dir/run1"
            span=$(awk '{s += $1} END {printf "%.3f", s}' "$dir/run1/tap_spacings"); status=0
        else
            span=$(run_point "$dir/run$run" "$seed" "$band" "$vctrl"); status=$?
            (( status == 0 || status == 2 )) || return 1
        fi
        if (( status == 0 )); then result="span $span ps"; else result="phases lose their cycles"; fi
        echo "line_mismatch: seed $seed run $run at vctrl $vctrl: $result" >&2

        # Stop at the period
        if (( status == 0 )) && awk -v s="$span" -v p="$PERIOD" -v t=$TOLERANCE 'BEGIN {exit !((s - p) ^ 2 <= t * t)}'; then
            rm -rf "$dir/lock"; cp -r "$dir/run$run" "$dir/lock"
            echo "locked $vctrl $span $slope"; return 0
        fi

        # Update the slope and the bracket
        if (( status == 0 )); then
            if [ -n "$last_s" ]; then
                slope=$(awk -v a="$last_v" -v sa="$last_s" -v b="$vctrl" -v sb="$span" -v g="$slope" 'BEGIN {
                    m = (b != a) ? (sb - sa) / (b - a) : 0
                    printf "%.2f", (m < 0) ? m : g }')
            fi
            last_v=$vctrl; last_s=$span
            residual=$(awk -v s="$span" -v p="$PERIOD" 'BEGIN {printf "%.4f", s - p}')
        else
            residual=""
        fi
        if (( status == 2 )) || awk -v r="$residual" 'BEGIN {exit !(r > 0)}'; then
            slow_v=$vctrl; slow_r=$residual
            [ "$last_side" = slow ] && [ -n "$fast_r" ] && fast_r=$(awk -v r="$fast_r" 'BEGIN {printf "%.4f", r / 2}')
            last_side=slow
        else
            fast_v=$vctrl; fast_r=$residual
            [ "$last_side" = fast ] && [ -n "$slow_r" ] && slow_r=$(awk -v r="$slow_r" 'BEGIN {printf "%.4f", r / 2}')
            last_side=fast
        fi

        # Choose the next vctrl: inside the bracket, or a step towards it kept inside the window
        if [ -n "$slow_v" ] && [ -n "$fast_v" ]; then
            if [ -z "$slow_r" ]; then
                next=$(awk -v a="$slow_v" -v b="$fast_v" 'BEGIN {printf "%.5f", (a + b) / 2}')
            else
                next=$(awk -v a="$slow_v" -v ra="$slow_r" -v b="$fast_v" -v rb="$fast_r" 'BEGIN {
                    printf "%.5f", b - rb * (a - b) / (ra - rb) }')
            fi
        else
            next=$(awk -v v="$vctrl" -v s="$span" -v p="$PERIOD" -v g="$slope" -v lost=$((status == 2)) \
                -v low=$WINDOW_LOW -v high=$WINDOW_HIGH -v step=$LOST_STEP 'BEGIN {
                    n = lost ? v + step : v + (p - s) / g
                    if (n > high) n = high
                    if (n < low) n = low
                    printf "%.5f", n }')
            if awk -v a="$next" -v b="$vctrl" 'BEGIN {exit !(a == b)}'; then
                echo "line_mismatch: seed $seed cannot reach the period inside the window ($result at vctrl $vctrl)" >&2
                echo "unreached $vctrl ${span:-lost}"; return 0
            fi
        fi
        vctrl=$next
    done
    echo "line_mismatch: seed $seed did not reach the period in $MAX_RUNS runs ($result at vctrl $vctrl)" >&2
    return 1
}

note "line mismatch bench at ${SIGNOFF_CORNER:-?}, ${SIGNOFF_TEMP:-?} C, vdd $VDD, $FREQ_GHZ GHz, $SEEDS seeds, $SIGMA V sigma on $devices transistor lines"

# Find the band without offsets as the calibration does: the slowest band whose span at the hold
# level (0.56 vdd in the bias) is still short of the period, or band 0 when none is
# The hold level sits inside the window's fast end, so that a slow seed still finds room above
# its nominal lock point.
SEARCH_V=$(awk -v v="$VDD" 'BEGIN {printf "%.4f", 0.56 * v}')
GAIN_V=$(awk -v v="$SEARCH_V" -v h=$WINDOW_HIGH 'BEGIN {v += 0.05; printf "%.4f", (v > h) ? h : v}')
declare -A spans
band=0
# A band whose phases lose their cycles is taken as too slow.
for bit in 3 2 1 0; do
    trial=$(( band | (1 << bit) ))
    spans[$trial]=$(run_point "$SIGNOFF_DIR/band$trial" 0 $trial $SEARCH_V); status=$?
    if (( status == 2 )); then
        note "band $trial: phases lose their cycles at vctrl $SEARCH_V, too slow"; unset "spans[$trial]"; continue
    fi
    (( status == 0 )) || fail "the band search failed at band $trial"
    note "band $trial: far-tap span ${spans[$trial]} ps at vctrl $SEARCH_V"
    awk -v s="${spans[$trial]}" -v p="$PERIOD" 'BEGIN {exit !(s < p)}' && band=$trial
done
if [ -z "${spans[$band]:-}" ]; then
    spans[$band]=$(run_point "$SIGNOFF_DIR/band$band" 0 $band $SEARCH_V); status=$?
    if (( status == 2 )); then
        note "band $band: phases lose their cycles at vctrl $SEARCH_V"; unset "spans[$band]"
    else
        (( status == 0 )) || fail "the band search failed at band $band"
        note "band $band: far-tap span ${spans[$band]} ps at vctrl $SEARCH_V"
    fi
fi

# Measure the nominal gain and lock point
# Without a span at the hold level the search starts there with a typical slope.
other=$(run_point "$SIGNOFF_DIR/band${band}_fast" 0 $band $GAIN_V); status=$?
(( status == 0 || status == 2 )) || fail "the gain run failed"
if [ -n "${spans[$band]:-}" ] && (( status == 0 )); then
    gain=$(awk -v a="${spans[$band]}" -v b="$other" -v va=$SEARCH_V -v vb=$GAIN_V 'BEGIN {printf "%.2f", (b - a) / (vb - va)}')
    awk -v g="$gain" 'BEGIN {exit !(g < 0)}' || fail "the span does not fall as vctrl rises (gain $gain ps/V)"
    known=$SIGNOFF_DIR/band$band
else
    gain=-300; known=""
    note "band $band: no gain from vctrl $SEARCH_V and $GAIN_V, the search starts with $gain ps/V"
fi
result=$(lock_seed 0 $band $SEARCH_V "$gain" "$known") || fail "the nominal circuit did not lock"
read -r state nominal_vctrl nominal_span slope <<< "$result"
[ "$state" = locked ] || fail "the nominal circuit cannot reach the period inside the window (span $nominal_span ps at vctrl $nominal_vctrl)"
note "band $band, gain $gain ps/V, nominal lock at vctrl $nominal_vctrl (span $nominal_span ps, slope $slope ps/V)"
note "nominal spacings at the line: $(paste -sd' ' "$SIGNOFF_DIR/seed0/lock/line_spacings")"
note "nominal spacings at ph_p:     $(paste -sd' ' "$SIGNOFF_DIR/seed0/lock/single_spacings")"
note "nominal spacings at the tap:  $(paste -sd' ' "$SIGNOFF_DIR/seed0/lock/tap_spacings")"

# Lock every seed, JOBS at a time
for seed in $(seq 1 "$SEEDS"); do
    while (( $(jobs -rp | wc -l) >= JOBS )); do wait -n; done
    ( lock_seed "$seed" $band "$nominal_vctrl" "$slope" > "$SIGNOFF_DIR/seed$seed.lock" ) &
done
wait

# List every seed, and those that cannot reach the period
note "seed  vctrl     span_ps  worst_line_ps  worst_tap_ps"
locked=()
for seed in $(seq 1 "$SEEDS"); do
    [ -s "$SIGNOFF_DIR/seed$seed.lock" ] || fail "seed $seed did not lock (see $SIGNOFF_DIR/seed$seed)"
    read -r state vctrl span _ < "$SIGNOFF_DIR/seed$seed.lock"
    if [ "$state" = unreached ]; then
        note "$(printf '%4d  %.4f  %8s  cannot reach the period inside the window' "$seed" "$vctrl" "$span")"
        continue
    fi
    [ "$state" = locked ] || fail "seed $seed gave no lock state (see $SIGNOFF_DIR/seed$seed.lock)"
    locked+=("$seed")
    awk -v seed="$seed" -v v="$vctrl" -v s="$span" '
        FNR == 1 { file++ }
        { error = $1 - s / 8; if (error < 0) error = -error; if (error > worst[file]) worst[file] = error }
        END { printf "%4d  %.4f  %8.2f  %12.3f  %12.3f\n", seed, v, s, worst[1], worst[2] }' \
        "$SIGNOFF_DIR/seed$seed/lock/line_spacings" "$SIGNOFF_DIR/seed$seed/lock/tap_spacings" | tee -a "$LOG" >&2
done
(( ${#locked[@]} >= 2 )) || fail "only ${#locked[@]} of $SEEDS seeds locked, too few for a sigma"
note "${#locked[@]} of $SEEDS seeds locked"

# Figures over every locked seed and stage, each error from the seed's own span over eight
figures=$(for seed in "${locked[@]}"; do
    read -r _ _ span _ < "$SIGNOFF_DIR/seed$seed.lock"
    paste "$SIGNOFF_DIR/seed$seed/lock/line_spacings" "$SIGNOFF_DIR/seed$seed/lock/tap_spacings" \
        "$SIGNOFF_DIR/seed$seed/lock/single_spacings" |
        awk -v s="$span" '{print $1 - s / 8, $2 - s / 8, $2 - $1, $3 - s / 8}'
done | awk '
    function magnitude(x) { return x < 0 ? -x : x }
    {
        n++
        for (k = 1; k <= 4; k++) { sum[k] += $k; square[k] += $k * $k; if (magnitude($k) > worst[k]) worst[k] = magnitude($k) }
    }
    END {
        for (k = 1; k <= 4; k++) { mean = sum[k] / n; sigma[k] = sqrt((square[k] - n * mean * mean) / (n - 1)) }
        printf "stage_sigma_ps = %.4f\nstage_worst_ps = %.4f\n", sigma[1], worst[1]
        printf "stage_single_sigma_ps = %.4f\nstage_single_worst_ps = %.4f\n", sigma[4], worst[4]
        printf "tap_sigma_ps = %.4f\ntap_worst_ps = %.4f\n", sigma[2], worst[2]
        printf "branch_sigma_ps = %.4f\nstages = %d\n", sigma[3], n
    }')
figures+=$'\n'"seeds_locked = ${#locked[@]}"$'\n'"seeds = $SEEDS"
[ "$(grep -c ' = ' <<< "$figures")" = 10 ] || fail "figures are missing"
echo "$figures" | tee -a "$LOG"
