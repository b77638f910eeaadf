#!/bin/bash
# Far-tap random-jitter estimate
set -uo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
MEAS=${MEAS:-$ROOT/build/bin/meas}
RJITTER=${RJITTER:-$ROOT/build/bin/rjitter}

# Check the corner set-up and the tools
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP; do
    [ -n "${!name:-}" ] || { echo "noise: $name is not set; run this through signoff (signoff sim signoff/jesspinedll.toml noise --corner tt)" >&2; exit 2; }
done
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$ROOT/spice/dll_line.sp" "$ROOT/bench/noise.sp" "$ROOT/bench/noise_kicks.sp" \
    "$ROOT/bench/noise_span.sp" "$ROOT/bench/noise_points.sp" "$ROOT/bench/table_loads.sp"; do
    [ -f "$file" ] || { echo "noise: $file is missing" >&2; exit 2; }
done
command -v ngspice > /dev/null || { echo "noise: ngspice is not on the PATH" >&2; exit 2; }
[ -x "$MEAS" ] || { echo "noise: $MEAS is missing (make meas)" >&2; exit 2; }
[ -x "$RJITTER" ] || { echo "noise: $RJITTER is missing (make -C meas)" >&2; exit 2; }

VDD=$SIGNOFF_VDD
RUN=$SIGNOFF_DIR
LOG=$RUN/noise.log
FREQ_GHZ=4.8
PERIOD=$(awk -v f=$FREQ_GHZ 'BEGIN { printf "%.3f", 1000 / f }')
: > "$LOG"

say() { echo "noise: $*" >&2; echo "$*" >> "$LOG"; }
fail() { say "FAILED: $*"; exit 1; }
calc() { awk "BEGIN { printf \"%.6g\\n\", ($1) }"; }

# Run settings
# The clock crosses vdd/2 rising at 30 ps and every period after. Each kick has its own input
# cycle and the next one, since the line's nodes settle within that, and its shift is the sum of
# both cycles' edges. The first WARM cycles give the kick-free reference.
CLOCK_AT=30
SPAN_WARM=4
SPAN_CYCLES=2
WARM=6
SPAN=2
SLICES=5
CHARGE=0.2          # fC a kick, spread over a fifth of the period
MAX_RUNS=9
SEARCH_LOW=0.15
SEARCH_HIGH=0.55
START_SLOPE=-340    # ps/V of far-tap span, at tt in band 1
TOLERANCE=0.3       # ps of span
SPAN_CHAIN="v(tap0),v(tap0),v(tap0),v(tap0),v(ph4_p),v(ph5_p),v(ph6_p),v(ph7_p),v(rep8)"

# Noisy nodes: group, node, copies
# Every stage is taken to see the far-tap edge as stage 4 does, so its nodes stand for the nine
# stages up to ph8, both halves and both sides, with the pmos tuning nodes counted with the nmos.
SOURCES=(
    "stage_out xline.xstage4.mid_p 36"
    "stage_tune xline.xstage4.xfirst.tune_n_p 72"
    "bias_vbn vbn 1"
    "bias_vbp vbp 1"
    "vctrl vctrl 1"
    "receiver ck_p 2"
    "spine sp8 1"
    "branch xbr8r.restore 1"
)

# Write the include that sets a run's operating point
write_include() {
    local dir=$1 band=$2 vctrl=$3 stop=$4
    mkdir -p "$dir"
    {
        echo "* noise operating point"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $ROOT/spice/dll_line.sp"
        echo ".include $ROOT/bench/table_loads.sp"
        echo ".param period=${PERIOD}p vctrl_level=$vctrl"
        echo ".param bit0=$((band & 1)) bit1=$(((band >> 1) & 1)) bit2=$(((band >> 2) & 1)) bit3=$(((band >> 3) & 1))"
        echo ".param stop_time=${stop}p max_step=$(calc "$PERIOD / 200")p"
        echo ".option rshunt=1e8"
        echo ".include $ROOT/bench/noise.sp"
    } > "$dir/noise.inc"
    [ -f "$dir/kicks.inc" ] || echo "* no kicks" > "$dir/kicks.inc"
}

# Run a deck in its folder and check that it reached its end
run_deck() {
    local dir=$1 deck=$2 mark=$3
    (cd "$dir" && ngspice -b "$ROOT/bench/$deck.sp" > run.log 2>&1) || { say "ngspice failed in $dir"; return 1; }
    if tr '\r' '\n' < "$dir/run.log" | grep -qiE "^error|timestep too small|aborted|no such vector|cannot open|could not"; then
        say "$dir: $(tr '\r' '\n' < "$dir/run.log" | grep -iE "^error|timestep too small|aborted|no such vector|cannot open|could not" | head -n 1)"
        return 1
    fi
    grep -q "^$mark" "$dir/run.log" || { say "$dir: no end mark"; return 1; }
}

# Far-tap span, ph0 at tap0 to ph8 at rep8, of one band and vctrl, or "lost"
span_run() {
    local dir=$1 band=$2 vctrl=$3
    write_include "$dir" "$band" "$vctrl" "$(calc "$CLOCK_AT + ($SPAN_WARM + $SPAN_CYCLES + 0.6) * $PERIOD")"
    run_deck "$dir" noise_span "span run complete" || return 1
    if "$MEAS" lock "$dir/span.dat" --period "$PERIOD" --phases "$SPAN_CHAIN" --vdd "$VDD" --cycles "$SPAN_CYCLES" \
        --window 1000 > "$dir/span.meas" 2> "$dir/span.err"; then
        awk '$1 == "span_ps" { print $3 }' "$dir/span.meas"
    else
        echo lost
    fi
}

say "noise bench at $SIGNOFF_CORNER, $SIGNOFF_TEMP C, vdd $VDD V, $FREQ_GHZ GHz, in $RUN"
say "ESTIMATE: ngspice has no periodic noise analysis, so the random jitter comes from .noise at held bias points and kick sensitivities"

# Choose the band as the calibration does, at the hold level
BAND=0
HOLD=$(calc "0.56 * $VDD")
for bit in 3 2 1 0; do
    trial=$((BAND | (1 << bit)))
    span=$(span_run "$RUN/band$trial" "$trial" "$HOLD") || fail "band $trial run failed"
    say "band $trial: span $span ps at $HOLD V"
    [ "$span" != lost ] && awk -v s="$span" -v p="$PERIOD" 'BEGIN { exit !(s < p) }' && BAND=$trial
done

# Find the vctrl at which the span is one period, secant steps
vctrl=$HOLD; slope=$START_SLOPE; last_v=""; last_s=""; locked=""
for (( run = 1; run <= MAX_RUNS; run++ )); do
    span=$(span_run "$RUN/lock$run" "$BAND" "$vctrl") || fail "lock run $run failed"
    say "lock run $run: band $BAND, vctrl $vctrl V, span $span ps"
    if [ "$span" = lost ]; then
        vctrl=$(calc "$vctrl + 0.03"); continue
    fi
    error=$(calc "$span - $PERIOD")
    if awk -v e="$error" -v t=$TOLERANCE 'BEGIN { exit !(e * e < t * t) }'; then locked=$vctrl; break; fi

    # Move one band slower when the span stays short of the period at the bottom of the range
    if [ "$vctrl" = "$SEARCH_LOW" ] && awk -v e="$error" 'BEGIN { exit !(e < 0) }' && (( BAND < 15 )); then
        BAND=$((BAND + 1)); vctrl=$HOLD; last_v=""; slope=$START_SLOPE
        say "band $((BAND - 1)) is short of the period at $SEARCH_LOW V, searching band $BAND"
        continue
    fi
    if [ -n "$last_v" ]; then
        slope=$(awk -v a="$last_v" -v sa="$last_s" -v b="$vctrl" -v sb="$span" -v g="$slope" \
            'BEGIN { m = (b != a) ? (sb - sa) / (b - a) : 0; printf "%.4f", (m < 0) ? m : g }')
    fi
    last_v=$vctrl; last_s=$span
    vctrl=$(awk -v v="$vctrl" -v e="$error" -v g="$slope" -v lo=$SEARCH_LOW -v hi=$SEARCH_HIGH \
        'BEGIN { n = v - e / g; if (n < lo) n = lo; if (n > hi) n = hi; printf "%.5f", n }')
    awk -v n="$vctrl" -v lo=$SEARCH_LOW 'BEGIN { exit !(n <= lo) }' && vctrl=$SEARCH_LOW
done
[ -n "$locked" ] || fail "no lock point in $MAX_RUNS runs"
say "lock point: band $BAND, vctrl $locked V"

# Write the kicks, each in its own input cycle, and two at half charge to check linearity
KICKS=$RUN/kicks
mkdir -p "$KICKS"
: > "$KICKS/kicks.txt"; : > "$KICKS/kicks.inc"
cycle=$WARM
add_kick() {
    local name=$1 group=$2 node=$3 slice=$4 charge=$5 copies=$6 twin=$7 start width
    start=$(calc "$CLOCK_AT + ($cycle + $slice / $SLICES) * $PERIOD")
    width=$(calc "$PERIOD / $SLICES")
    echo "$name $group $slice $cycle $charge $copies $twin" >> "$KICKS/kicks.txt"
    awk -v n="$name" -v node="$node" -v s="$start" -v w="$width" -v q="$charge" 'BEGIN {
        i = q * 1e-15 / ((w - 2) * 1e-12)
        printf "ikick_%s 0 %s pwl(0 0 %.4fp 0 %.4fp %.6g %.4fp %.6g %.4fp 0)\n", n, node, s, s + 2, i, s + w - 2, i, s + w }' \
        >> "$KICKS/kicks.inc"
    cycle=$((cycle + SPAN))
}
for source in "${SOURCES[@]}"; do
    read -r group node copies <<< "$source"
    for (( slice = 0; slice < SLICES; slice++ )); do
        add_kick "${group}_$slice" "$group" "$node" "$slice" "$CHARGE" "$copies" -
    done
done
add_kick stage_out_half stage_out xline.xstage4.mid_p 2 "$(calc "$CHARGE / 2")" 36 stage_out_2
add_kick receiver_half receiver ck_p 1 "$(calc "$CHARGE / 2")" 2 receiver_1
say "$(wc -l < "$KICKS/kicks.txt") kicks of $CHARGE fC over a fifth of the period, cycles $WARM to $((cycle - 1))"

# Run the kicks in one transient
write_include "$KICKS" "$BAND" "$locked" "$(calc "$CLOCK_AT + ($cycle + 1) * $PERIOD")"
run_deck "$KICKS" noise_kicks "kick run complete" || fail "the kick run failed (see $KICKS/run.log)"
say "kick run: $(awk '/Total analysis time/ { print $NF; exit }' "$KICKS/run.log") s"

# Run .noise at the middle of every slice, the clock held at that instant's level
POINTS=$RUN/points
mkdir -p "$POINTS"
write_include "$POINTS" "$BAND" "$locked" 1000
echo "* no kicks" > "$POINTS/kicks.inc"
for source in "${SOURCES[@]}"; do
    read -r group node _ <<< "$source"
    echo "iprobe_$group 0 $node dc 0 ac 1" >> "$POINTS/kicks.inc"
done
{
    echo ".control"
    echo "set wr_singlescale"
    for (( slice = 0; slice < SLICES; slice++ )); do
        echo "alterparam hold_at=$(calc "($CLOCK_AT + ($slice + 0.5) / $SLICES * $PERIOD)")p"
        echo "reset"
        for source in "${SOURCES[@]}"; do
            read -r group node _ <<< "$source"
            echo "noise v($node) iprobe_$group dec 5 1e6 1e8"
            echo "setplot noise1"
            echo "wrdata noise_${group}_$slice.dat inoise_spectrum"
            echo "destroy all"
        done
    done
    echo "rusage time"
    echo "echo \"points run complete\""
    echo "quit"
    echo ".endc"
} > "$POINTS/points.inc"
run_deck "$POINTS" noise_points "points run complete" || fail "the .noise run failed (see $POINTS/run.log)"
: > "$RUN/noise_points.txt"
for source in "${SOURCES[@]}"; do
    read -r group _ _ <<< "$source"
    for (( slice = 0; slice < SLICES; slice++ )); do
        [ -s "$POINTS/noise_${group}_$slice.dat" ] || fail "no .noise result for $group at slice $slice"
        awk -v g="$group" -v s="$slice" 'NF >= 2 && $1 + 0 > 0 { print g, s, $1, $2 }' "$POINTS/noise_${group}_$slice.dat" >> "$RUN/noise_points.txt"
    done
done
say "bias points: $SLICES, noise run $(awk '/Total analysis time/ { print $NF; exit }' "$POINTS/run.log") s"

# Combine the sensitivities and the sources
"$RJITTER" --data "$KICKS/kicks.dat" --kicks "$KICKS/kicks.txt" --noise "$RUN/noise_points.txt" \
    --period-ps "$PERIOD" --vdd "$VDD" --span $SPAN --slices $SLICES --reference-from 3 --reference-to $WARM \
    --frequency-ghz $FREQ_GHZ --phase-noise "$RUN/phase_noise.txt" > "$RUN/rjitter.meas" || fail "rjitter failed"
cat "$RUN/rjitter.meas" >> "$LOG"
say "ESTIMATE: rj_rms_ps is device noise times kick sensitivities at 1 to 100 MHz, with no credit for the loop"
grep -E '^(rj_rms_ps|share_[a-z_]+_pct) = ' "$RUN/rjitter.meas"

times > "$RUN/times"
say "CPU time: $(awk 'NR == 2 { print $1, "user,", $2, "system" }' "$RUN/times")"
