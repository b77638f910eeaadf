#!/bin/bash
# Rail check bench

set -u

ROOT=$(cd "$(dirname "$0")/.." && pwd)

# Corner set-up comes from signoff sim
if [ -z "${SIGNOFF_HEADER:-}" ] || [ -z "${SIGNOFF_NETLIST:-}" ] || [ -z "${SIGNOFF_DIR:-}" ]; then
    echo "rail: run it through signoff: signoff sim signoff/jesspinedll.toml rail --corner tt --out build/run/rail_tt" >&2
    exit 2
fi
[ $# -eq 0 ] || { echo "rail: takes no arguments; set the corner with signoff sim --corner and --at temp=T or vdd=V" >&2; exit 2; }

fail() {
    echo "rail: $*" >&2
    exit 1
}

# Check the tools and inputs
command -v ngspice > /dev/null || fail "ngspice is not on the PATH"
MEAS=${MEAS:-$ROOT/build/bin/meas}
[ -x "$MEAS" ] || fail "the measurement tool $MEAS is missing (make meas)"
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$ROOT/bench/rail.sp" "$ROOT/bench/draws.sh"; do
    [ -f "$file" ] || fail "$file is missing"
done
VDD=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
cd "$SIGNOFF_DIR" || fail "cannot enter $SIGNOFF_DIR"
echo "rail: corner ${SIGNOFF_CORNER:-?}, ${SIGNOFF_TEMP:-?} C, vdd $VDD V, in $SIGNOFF_DIR"

SEEDS=20
JOBS=2
SIGMA=0.01          # V of threshold offset on every transistor
RAMP=200e-9         # s each way for the seeds; the nominal circuit also runs at twice this
SETTLE=40e-9        # s of supply start-up in the deck ahead of the ramp
VLOW=0.08
VHIGH=0.66
RIPPLE=0.004        # V pp on vctrl in the chatter run, faster than its ramp
RIPPLE_FREQ=150e6
WINDOW_LOW=0.25     # V, slow end of the control window
WINDOW_HIGH=0.45
INSIDE=0.003        # V, a lock point this far inside an end must raise its near flag
FLAGS="rail_lo near_lo near_hi rail_hi"

calc() {
    awk "BEGIN { printf \"%.6g\", ($1) }"
}

# Take the cell from the library when it is listed there, and from spice/ until then
CELL=$SIGNOFF_NETLIST
if ! grep -qi '^\.subckt  *dll_rail ' "$SIGNOFF_NETLIST"; then
    CELL=$ROOT/spice/dll_rail.sp
    [ -f "$CELL" ] || fail "$CELL is missing"
fi
echo "rail: cell from $CELL"

# Draw an offset for every transistor of the cell, the comparators' own subcircuits included
source "$ROOT/bench/draws.sh"
DRAW_SIGMA=$SIGMA
devices=$(draw_copies "$SIGNOFF_DIR/drawn" "$CELL") || fail "the offsets could not be drawn"
echo "rail: $devices transistor lines drawn at $SIGMA V sigma"

# write one run's deck: name seed ramp ripple
write_deck() {
    local name=$1 seed=$2 ramp=$3 ripple=$4 cell=$CELL
    (( seed > 0 )) && cell=$SIGNOFF_DIR/drawn/$(basename "$CELL")
    mkdir -p "$name"
    {
        echo "* rail $name, seed $seed"
        # The first seed option wins in ngspice, so it goes ahead of the corner header
        (( seed > 0 )) && echo ".option seed=$seed"
        echo ".param settle=$SETTLE ramp=$ramp vlow=$VLOW vhigh=$VHIGH ripple=$ripple ripple_freq=$RIPPLE_FREQ"
        echo ".include $SIGNOFF_HEADER"
        [ "$CELL" = "$SIGNOFF_NETLIST" ] || echo ".include $SIGNOFF_NETLIST"
        echo ".include $cell"
        echo ".include $ROOT/bench/rail.sp"
        echo ".end"
    } > "$name/deck.sp"
}

run_deck() {
    (cd "$1" && ngspice -b deck.sp > deck.log 2>&1; echo $? > deck.rc)
}

check_run() {
    [ -f "$1/deck.rc" ] || fail "$1: no exit code (see $SIGNOFF_DIR/$1/deck.log)"
    [ "$(cat "$1/deck.rc")" = 0 ] || fail "$1: ngspice exited with $(cat "$1/deck.rc") (see $SIGNOFF_DIR/$1/deck.log)"
    grep -q -i "timestep too small\|aborted" "$1/deck.log" && fail "$1: the simulation did not finish (see $SIGNOFF_DIR/$1/deck.log)"
    grep -q "^rail: run complete" "$1/deck.log" || fail "$1: the run did not reach its end (see $SIGNOFF_DIR/$1/deck.log)"
}

# read one result from a run, and stop the bench if it is missing
result() {
    local value
    value=$(awk -v key="$2" '$1 == key && $2 == "=" { print $3; exit }' "$1/deck.log")
    [ -n "$value" ] || fail "$1: no result '$2' (see $SIGNOFF_DIR/$1/deck.log)"
    [[ $value =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "$1: result '$2' is not a number: $value"
    echo "$value"
}

# count one flag's edges in a run, both ways
count_edges() {
    local rises falls
    rises=$("$MEAS" edges "$1/flags" "v($2)" --vdd "$VDD" --from $SETTLE 2> /dev/null | wc -l)
    falls=$("$MEAS" edges "$1/flags" "v($2)" --vdd "$VDD" --fall --from $SETTLE 2> /dev/null | wc -l)
    echo $((rises + falls))
}

# Write the decks
runs=()
write_deck nominal 0 $RAMP 0; runs+=(nominal)
write_deck nominal_slow 0 "$(calc "2*$RAMP")" 0; runs+=(nominal_slow)
write_deck chatter 0 "$(calc "2*$RAMP")" $RIPPLE; runs+=(chatter)
for seed in $(seq 1 $SEEDS); do
    write_deck "seed$seed" "$seed" $RAMP 0
    runs+=("seed$seed")
done

# Run them, two at a time
for name in "${runs[@]}"; do
    while [ "$(jobs -rp | wc -l)" -ge $JOBS ]; do
        wait -n
    done
    echo "rail: run $name"
    run_deck "$name" &
done
wait
for name in "${runs[@]}"; do
    check_run "$name"
done
echo "rail: all ${#runs[@]} runs finished"

# Check that each run's flags turn exactly once each way
chatter_ok=1
for name in nominal nominal_slow chatter; do
    for flag in $FLAGS; do
        edges=$(count_edges "$name" "$flag")
        if [ "$edges" != 2 ]; then
            echo "rail: $name: $flag turns $edges times, not twice" >&2
            chatter_ok=0
        fi
    done
done

# Check that the draws reach every comparator and differ between them
for flag in $FLAGS; do
    draw=$(result nominal "draw_mv_$flag") || exit 1
    [ "$(calc "($draw) == 0")" = 1 ] || fail "nominal: $flag has a draw of $draw mV"
done
for seed in $(seq 1 $SEEDS); do
    list=""
    for flag in $FLAGS; do
        draw=$(result "seed$seed" "draw_mv_$flag") || exit 1
        [ "$(calc "($draw) != 0")" = 1 ] || fail "seed$seed: $flag's input device has no draw"
        list="$list $draw"
    done
    distinct=$(echo $list | tr ' ' '\n' | sort -u | wc -l)
    [ "$distinct" = 4 ] || fail "seed$seed: the four comparators share draws ($list)"
done
echo "rail: every seed draws its own offset in each comparator"

# Thresholds of the nominal circuit
# The comparator's delay moves each turn along the ramp by the ramp's rate times the delay, so
# the static threshold is taken from the two rates: twice the slow run less the fast one.
worst_kick=0
for flag in $FLAGS; do
    for way in up down; do
        fast=$(result nominal "${flag}_$way") || exit 1
        slow=$(result nominal_slow "${flag}_$way") || exit 1
        eval "${flag}_${way}_fast=$fast"
        eval "${flag}_${way}=$(calc "2*($slow) - ($fast)")"
    done
    for turn in 1 2; do
        kick=$(result nominal_slow "kick_mv_${flag}_$turn") || exit 1
        worst_kick=$(calc "($kick) > ($worst_kick) ? ($kick) : ($worst_kick)")
    done
done

# Offset spread of each threshold over the seeds: sigma and the seeds' mean less the nominal
spread() {
    local flag=$1 way=$2 nominal=$3 values="" value seed
    for seed in $(seq 1 $SEEDS); do
        value=$(result "seed$seed" "${flag}_$way") || return 1
        values="$values $value"
    done
    echo $values | awk -v nominal="$nominal" '{
        for (i = 1; i <= NF; i++) { sum += $i; squares += $i * $i }
        mean = sum / NF
        printf "%.6g %.6g\n", sqrt((squares - NF * mean * mean) / (NF - 1)), mean - nominal }'
}

# Report every threshold, its hysteresis and its spread
rail_ok=$chatter_ok
for flag in $FLAGS; do
    eval "up=\$${flag}_up; down=\$${flag}_down; up_fast=\$${flag}_up_fast; down_fast=\$${flag}_down_fast"
    spread_up=$(spread "$flag" up "$up_fast") || exit 1
    spread_down=$(spread "$flag" down "$down_fast") || exit 1
    read -r sigma_up shift_up <<< "$spread_up"
    read -r sigma_down shift_down <<< "$spread_down"
    echo "${flag}_v_rising = $up"
    echo "${flag}_v_falling = $down"
    echo "${flag}_v = $(calc "(($up) + ($down))/2")"
    echo "${flag}_hyst_mv = $(calc "1000*(($up) - ($down))")"
    echo "${flag}_sigma_mv_rising = $(calc "1000*$sigma_up")"
    echo "${flag}_sigma_mv_falling = $(calc "1000*$sigma_down")"
    echo "${flag}_seed_mean_shift_mv_rising = $(calc "1000*$shift_up")"
    echo "${flag}_seed_mean_shift_mv_falling = $(calc "1000*$shift_down")"

    # the threshold that must keep 3 sigma from its end of the window
    case $flag in
        rail_lo) margin=$(calc "$WINDOW_LOW - ($up) - 3*($sigma_up)") ;;
        near_lo) margin=$(calc "($down) - 3*($sigma_down) - ($WINDOW_LOW + $INSIDE)") ;;
        near_hi) margin=$(calc "($WINDOW_HIGH - $INSIDE) - ($up) - 3*($sigma_up)") ;;
        rail_hi) margin=$(calc "($down) - 3*($sigma_down) - $WINDOW_HIGH") ;;
    esac
    echo "${flag}_margin_mv = $(calc "1000*$margin")"
    [ "$(calc "($margin) >= 0")" = 1 ] || rail_ok=0
done

# Static current, kick and the verdict
current=$(result nominal_slow static_current_ua) || exit 1
echo "static_current_ua = $current"
echo "static_power_uw = $(calc "($current)*$VDD")"
echo "kick_mv_worst = $worst_kick"
echo "chatter_ok = $chatter_ok"
echo "rail_ok = $rail_ok"
echo "rail: done"
