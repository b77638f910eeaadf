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
LOG=$SIGNOFF_DIR/line_mismatch.log
: > "$LOG"
note() { echo "$*" | tee -a "$LOG" >&2; }

# Add a threshold offset draw to every transistor instance, in every subcircuit
# A trailing comment is dropped first, and the draw goes after the last continuation line.
add_draws() {
    awk -v sigma=$SIGMA '
        function flush() { if (held != "") print held " delvtrand={agauss(0," sigma ",1)}"; held = "" }
        /^\+/ && held != "" { sub(/[ \t]*\$.*$/, ""); held = held "\n" $0; next }
        { flush() }
        /^[Nn]/ { line = $0; sub(/[ \t]*\$.*$/, "", line); held = line; next }
        { print }
        END { flush() }' "$1"
}
add_draws "$SIGNOFF_NETLIST" > "$SIGNOFF_DIR/cells_mismatch.spice"
add_draws "$ROOT/spice/dll_line.sp" > "$SIGNOFF_DIR/line_mismatch_cells.spice"
count=$(grep -c 'delvtrand=' "$SIGNOFF_DIR/cells_mismatch.spice" "$SIGNOFF_DIR/line_mismatch_cells.spice" | awk -F: '{n += $2} END {print n}')
devices=$(cat "$SIGNOFF_NETLIST" "$ROOT/spice/dll_line.sp" | grep -c '^[Nn]')
[ "$count" = "$devices" ] || fail "drew offsets for $count of $devices transistor lines"

# Write and run one point: seed 0 is the circuit without offsets
# Takes the run folder, seed, band and vctrl, and prints the far tap's span. Returns 2 when the
# simulation ran but the phases did not follow the input cycle by cycle.
run_point() {
    local dir=$1 seed=$2 band=$3 vctrl=$4 cells line stop end
    mkdir -p "$dir"
    if (( seed == 0 )); then
        cells=$SIGNOFF_NETLIST; line=$ROOT/spice/dll_line.sp
    else
        cells=$SIGNOFF_DIR/cells_mismatch.spice; line=$SIGNOFF_DIR/line_mismatch_cells.spice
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

# Bring one seed's far-tap span to the period by a secant search on vctrl
# Starts from the nominal lock point and gain, or from a span already known there, and prints
# the seed's vctrl and span.
lock_seed() {
    local seed=$1 band=$2 start=$3 gain=$4 known=${5:-} dir=$SIGNOFF_DIR/seed$1
    local v0 s0 v1 s1 v2 s2 attempt status
    v0=$start
    if [ -n "$known" ]; then
        s0=$known
    else
        # A start whose phases lose their cycles is too slow, so step vctrl up
        for attempt in 1 2 3 4; do
            s0=$(run_point "$dir/start$attempt" "$seed" "$band" "$v0"); status=$?
            (( status == 0 )) && { rm -rf "$dir/run1"; mv "$dir/start$attempt" "$dir/run1"; break; }
            (( status == 2 && attempt < 4 )) || return 1
            v0=$(awk -v v="$v0" 'BEGIN {printf "%.5f", v + 0.03}')
        done
    fi
    v1=$(awk -v v="$v0" -v s="$s0" -v p="$PERIOD" -v g="$gain" 'BEGIN {printf "%.5f", v + (s - p) / g}')
    s1=$(run_point "$dir/run2" "$seed" "$band" "$v1") || return 1
    for attempt in 3 4 5; do
        if awk -v s="$s1" -v p="$PERIOD" -v t=$TOLERANCE 'BEGIN {exit !((s - p) ^ 2 <= t * t)}'; then
            rm -rf "$dir/lock"; cp -r "$dir/run$((attempt - 1))" "$dir/lock"
            echo "$v1 $s1"; return 0
        fi
        v2=$(awk -v a="$v0" -v sa="$s0" -v b="$v1" -v sb="$s1" -v p="$PERIOD" -v g="$gain" 'BEGIN {
            slope = (sb - sa) / (b - a)
            if (b == a || slope >= 0) slope = -g
            printf "%.5f", b + (p - sb) / slope }')
        awk -v v="$v2" 'BEGIN {exit !(v > 0.1 && v < 0.6)}' ||
            { echo "line_mismatch: seed $seed ran out of the control range at vctrl $v2" >&2; return 1; }
        s2=$(run_point "$dir/run$attempt" "$seed" "$band" "$v2") || return 1
        v0=$v1; s0=$s1; v1=$v2; s1=$s2
    done
    if awk -v s="$s1" -v p="$PERIOD" -v t=$TOLERANCE 'BEGIN {exit !((s - p) ^ 2 <= t * t)}'; then
        rm -rf "$dir/lock"; cp -r "$dir/run5" "$dir/lock"
        echo "$v1 $s1"; return 0
    fi
    echo "line_mismatch: seed $seed did not reach the period in five runs (span $s1 ps at vctrl $v1)" >&2
    return 1
}

note "line mismatch bench at ${SIGNOFF_CORNER:-?}, ${SIGNOFF_TEMP:-?} C, vdd $VDD, $FREQ_GHZ GHz, $SEEDS seeds, $SIGMA V sigma on $devices transistor lines"

# Find the band without offsets, the slowest whose span at the window's fast end is still short
# of the period, as the calibration does, so that slow corners find their band too
SEARCH_V=0.45
GAIN_V=0.40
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
    spans[$band]=$(run_point "$SIGNOFF_DIR/band$band" 0 $band $SEARCH_V) || fail "the band search failed at band $band"
fi
span=${spans[$band]}
awk -v s="$span" -v p="$PERIOD" 'BEGIN {exit !(s < p)}' || fail "band 0 is too slow for $FREQ_GHZ GHz at vctrl $SEARCH_V"

# Measure the nominal gain and lock point
other=$(run_point "$SIGNOFF_DIR/band${band}_slow" 0 $band $GAIN_V) || fail "the gain run failed"
gain=$(awk -v a="$span" -v b="$other" -v dv="$(awk -v h=$SEARCH_V -v l=$GAIN_V 'BEGIN {print h - l}')" 'BEGIN {printf "%.2f", (a - b) / dv}')
awk -v g="$gain" 'BEGIN {exit !(g < 0)}' || fail "the span does not fall as vctrl rises (gain $gain ps/V)"
read -r nominal_vctrl nominal_span < <(lock_seed 0 $band $SEARCH_V "$gain" "$span") || fail "the nominal circuit did not lock"
note "band $band, gain $gain ps/V, nominal lock at vctrl $nominal_vctrl (span $nominal_span ps)"
note "nominal spacings at the line: $(paste -sd' ' "$SIGNOFF_DIR/seed0/lock/line_spacings")"
note "nominal spacings at ph_p:     $(paste -sd' ' "$SIGNOFF_DIR/seed0/lock/single_spacings")"
note "nominal spacings at the tap:  $(paste -sd' ' "$SIGNOFF_DIR/seed0/lock/tap_spacings")"

# Lock every seed, JOBS at a time
note "seed  vctrl     span_ps  worst_line_ps  worst_tap_ps"
for seed in $(seq 1 "$SEEDS"); do
    while (( $(jobs -rp | wc -l) >= JOBS )); do wait -n; done
    ( lock_seed "$seed" $band "$nominal_vctrl" "$gain" > "$SIGNOFF_DIR/seed$seed.lock" ) &
done
wait
for seed in $(seq 1 "$SEEDS"); do
    [ -s "$SIGNOFF_DIR/seed$seed.lock" ] || fail "seed $seed did not lock (see $SIGNOFF_DIR/seed$seed)"
    read -r vctrl span < "$SIGNOFF_DIR/seed$seed.lock"
    awk -v seed="$seed" -v v="$vctrl" -v s="$span" '
        FNR == 1 { file++ }
        { error = $1 - s / 8; if (error < 0) error = -error; if (error > worst[file]) worst[file] = error }
        END { printf "%4d  %.4f  %8.2f  %12.3f  %12.3f\n", seed, v, s, worst[1], worst[2] }' \
        "$SIGNOFF_DIR/seed$seed/lock/line_spacings" "$SIGNOFF_DIR/seed$seed/lock/tap_spacings" | tee -a "$LOG" >&2
done

# Figures over every seed and stage, each error from the seed's own span over eight
figures=$(for seed in $(seq 1 "$SEEDS"); do
    read -r _ span < "$SIGNOFF_DIR/seed$seed.lock"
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
[ "$(grep -c ' = ' <<< "$figures")" = 8 ] || fail "figures are missing"
echo "$figures" | tee -a "$LOG"
