#!/bin/bash
# Loop benches

set -euo pipefail
shopt -s inherit_errexit

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
MEAS=$ROOT/build/bin/meas
MODEL=$ROOT/build/model/dll_model
# Simulations at once within the bench, from the machine's cores
JOBS=${LOOP_JOBS:-$(( $(nproc) >= 8 ? 3 : $(nproc) >= 4 ? 2 : 1 ))}

mode=${1:-}
if [ $# -ne 1 ] || [[ ! $mode =~ ^(tables|model|lock|ends)$ ]]; then
    echo "usage: bash bench/loop.sh tables|model|lock|ends, run through signoff (signoff sim signoff/jesspinedll.toml BENCH --corner tt)" >&2
    exit 2
fi

# Check the corner set-up from signoff
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP \
    SIGNOFF_RSCALE SIGNOFF_CSCALE SIGNOFF_WSCALE; do
    if [ -z "${!name:-}" ]; then
        echo "loop: $name is not set; run this through signoff (signoff sim signoff/jesspinedll.toml $mode --corner tt)" >&2
        exit 2
    fi
done
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
    [ -f "$file" ] || { echo "loop: $file is missing" >&2; exit 2; }
done
command -v ngspice > /dev/null || { echo "loop: ngspice is not on the PATH" >&2; exit 2; }
[ -x "$MEAS" ] || { echo "loop: $MEAS is missing (make meas)" >&2; exit 2; }
for cell in dll_rx dll_stage dll_drv dll_branch dll_pfd dll_cp dll_bias dll_div8 dll_sample dll_load; do
    grep -qi "^\.subckt  *$cell " "$SIGNOFF_NETLIST" ||
        { echo "loop: $cell is not in $SIGNOFF_NETLIST; list it in the bench's cells" >&2; exit 2; }
done

VDD=$SIGNOFF_VDD
RUN=$SIGNOFF_DIR
TABLES=$RUN/tables
LOG=$RUN/loop.log
STAMP="# corner $SIGNOFF_CORNER temp $SIGNOFF_TEMP run $RUN"
mkdir -p "$TABLES"
: > "$LOG"

say() { echo "loop: $*" >&2; echo "$*" >> "$LOG"; }
fail() { say "$*"; exit 1; }
calc() { awk "BEGIN { printf \"%.6g\", ($1) }"; }

# Keep at most JOBS simulations running
throttle() { while [ "$(jobs -rp | wc -l)" -ge "$JOBS" ]; do wait -n || true; done; }

# Run one deck in its folder and check that it reached its end
run_deck() {
    local dir=$1 deck=$2 mark=$3
    rm -f "$dir/failed"
    if ! (cd "$dir" && ngspice -b "$ROOT/bench/$deck" > run.log 2>&1); then
        echo "ngspice exited non-zero" > "$dir/failed"; return 1
    fi
    if grep -qiE "^error|timestep too small|aborted|interrupted|no such vector|no such variable|cannot open|error on line|measure.*failed" "$dir/run.log"; then
        grep -iE "^error|timestep too small|aborted|interrupted|no such vector|no such variable|cannot open|error on line|measure.*failed" \
            "$dir/run.log" | head -n 3 > "$dir/failed"
        return 1
    fi
    grep -q "^$mark run complete" "$dir/run.log" || { echo "no end mark" > "$dir/failed"; return 1; }
}

# Write the include that sets a deck's operating point
write_include() {
    local dir=$1 name=$2; shift 2
    mkdir -p "$dir"
    {
        echo "* $name operating point"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        printf '%s\n' "$@"
    } > "$dir/$name.inc"
}

# Index from 1 of a level in the line table's grid
grid_point() {
    local k
    for k in "${!GRID[@]}"; do
        [ "${GRID[$k]}" = "$1" ] && { echo $((k + 1)); return 0; }
    done
    fail "level $1 V is not on the line table's grid"
}

# Rising edges of one signal, one time a line
edges() { "$MEAS" edges "$1" "$2" --vdd "$VDD" "${@:3}"; }

# --- line table ---

# The grid, fast end first, spans the control window 0.25 to 0.45 V and goes on to both supply
# rails, since a loop in a wrong band reaches a rail within nanoseconds, long before the rail
# flags are judged after the offset calibration. Points 0.1 V past each end give the window
# ends' slopes from both sides. The deck holds the same levels.
GRID=("$VDD" 0.55 0.45 0.35 0.25 0.15 0)
WARM=3             # input edges before the measured ones

# Run one band, its levels one after another in one transient, each held for its own length. A
# transient that collapses its time step runs again with a shorter one (4, 3, then 2 ps), as the
# line's capacitor plates can at ff -40 C. A shorter step, once needed, stays for the bands that
# start later.
#
# The operating point is found by source stepping alone, about 70 Newton iterations where
# ngspice's default (a direct attempt, then gmin stepping) took 350 to 700. Both land on the same
# solution: the tap8 edges of bands 1, 8 and 15 at tt, ss and ff moved by 0.013 ps at most
# (doc/notes/ci-run-time.md). A band whose source stepping fails runs again with the default.
LINE_STEPS=(4 3 2)
OP_SOURCE_STEPPING=".option gminsteps=0 noopiter"
line_run() {
    local band=$1 period=$2 dir=$TABLES/line_band$1 step op stops
    shift 2
    rm -f "$dir/unsettled" "$dir/points"
    stops=$(awk -v lengths="$*" 'BEGIN { n = split(lengths, length_of, " "); for (k = 1; k <= n; k++) { end += length_of[k]; printf "stop%d=%dp ", k, end } }')
    for step in "${LINE_STEPS[@]}"; do
        [ ! -f "$TABLES/step" ] || (( step <= $(cat "$TABLES/step") )) || continue
        for op in "$OP_SOURCE_STEPPING" "* operating point by ngspice's default"; do
            write_include "$dir" table_line \
                ".include $ROOT/spice/dll_line.sp" \
                ".param period=${period}p max_step=${step}p" \
                ".param $stops" \
                ".param $(for k in "${!GRID[@]}"; do printf 'level%d=%s ' $((k + 1)) "${GRID[$k]}"; done)" \
                ".param bit0=$((band & 1)) bit1=$(((band >> 1) & 1)) bit2=$(((band >> 2) & 1)) bit3=$(((band >> 3) & 1))" \
                "$op"
            echo "$period $*" > "$dir/timing"
            run_deck "$dir" table_line.sp line && return 0
            [ "$op" = "$OP_SOURCE_STEPPING" ] && grep -qi "source stepping failed" "$dir/run.log" || break
            say "line band $band: source stepping found no operating point, running again with gmin stepping"
        done
        grep -q "Timestep too small" "$dir/failed" || return 1
        say "line band $band: the time step collapsed at ${step} ps, running again with a shorter one"
        [ -f "$TABLES/step" ] && (( $(cat "$TABLES/step") < step )) || echo $((step - 1)) > "$TABLES/step"
    done
    return 1
}

# Chain the input edges through every phase to both taps, level by level. A level's chains start
# after the warm-up edges at the first level and SETTLE ps after the step at the others, and end
# before its stop. Each hop is a stage, well under a period, so the chain stays with its own input
# cycle and a lost pulse shows as a hop of a period or more. The last two chains that reach tap8
# give the delay and its change, so a longer level measures later, more settled edges. Prints
# point, passes, delay, change, latency to tap0, worst hop in periods, and the counts of complete,
# unfinished and broken chains and of ph8 edges in the level.
#
# SETTLE is 400 ps because chains launched 0.4 ns after a 0.15 V step read within 0.1 ps of their
# settled delay in bands 0 and 15 at tt and bands 0 and 3 at ss 125 C.
SETTLE=400
line_measure() {
    local band=$1 dir=$TABLES/line_band$1 period lengths signal
    read -r period lengths < "$dir/timing"
    [ -s "$dir/line.dat" ] || return 1
    for signal in ckin_p ph0_p ph1_p ph2_p ph3_p ph4_p ph5_p ph6_p ph7_p ph8_p tap0 tap8; do
        edges "$dir/line.dat" "v($signal)" > "$dir/$signal.edges" || return 1
    done
    LINE_DIR=$dir awk -v period="$period" -v lengths="$lengths" -v warm=$WARM -v settle=$SETTLE '
        function load(name, k,   n, t) { n = 0; while ((getline t < (dir name ".edges")) > 0) at[k, ++n] = t * 1e12; count[k] = n }
        function after(k, t,   i) { for (i = 1; i <= count[k]; i++) if (at[k, i] >= t) return at[k, i]; return 1e99 }
        BEGIN {
            dir = ENVIRON["LINE_DIR"] "/"
            split("ckin_p ph0_p ph1_p ph2_p ph3_p ph4_p ph5_p ph6_p ph7_p ph8_p tap0 tap8", names, " ")
            for (k = 1; k <= 12; k++) load(names[k], k)
            points = split(lengths, length_of, " ")
            stop = 0
            for (point = 1; point <= points; point++) {
                begin = stop; stop += length_of[point]
                valid = 0; broken = 0; unfinished = 0; delay = 0; change = 0; latency = 0; worst = 0; last = ""; ph8 = 0
                for (i = 1; i <= count[10]; i++) if (at[10, i] >= begin && at[10, i] < stop) ph8++
                for (i = 1; i <= count[1]; i++) {
                    input = at[1, i]
                    if (point == 1 ? i <= warm : input < begin + settle) continue
                    if (input >= stop) break
                    chain[1] = input
                    for (k = 2; k <= 10; k++) chain[k] = after(k, chain[k - 1])
                    tap0 = after(11, chain[2]); tap8 = after(12, chain[10])
                    hop = 0; lost = 0
                    for (k = 2; k <= 12; k++) {
                        from = k <= 10 ? chain[k - 1] : k == 11 ? chain[2] : chain[10]
                        to = k <= 10 ? chain[k] : k == 11 ? tap0 : tap8
                        if (from > 1e98 || to - from < period) continue
                        # A pulse that goes missing only after the step is no fault of this level
                        lost = from + period < stop ? 1 : -1; break
                    }
                    if (lost > 0) { broken++; last = "broken"; continue }
                    if (lost < 0) continue
                    if (tap8 >= stop) { unfinished++; continue }
                    for (k = 3; k <= 10; k++) if (chain[k] - chain[k - 1] > hop) hop = chain[k] - chain[k - 1]
                    if (hop / period > worst) worst = hop / period
                    previous = last == "valid" ? delay : ""; delay = tap8 - tap0; latency = tap0 - input; last = "valid"; valid++
                    change = previous == "" ? "" : delay - previous
                }
                # passes 1: the last two complete chains arrived; 2: too few arrived yet, so the level
                # must be longer; 0: the last complete chain lost its pulse, or no edge reached ph8
                if (last == "valid" && change != "")
                    printf "%d 1 %.3f %.3f %.3f %.3f %d %d %d %d\n", point, delay, change, latency, worst, valid, unfinished, broken, ph8
                else if (last == "valid" || (last == "" && unfinished > 0 && ph8 > 0))
                    printf "%d 2 0 0 0 %.3f %d %d %d %d\n", point, worst, valid, unfinished, broken, ph8
                else
                    printf "%d 0 0 0 0 %.3f %d %d %d %d\n", point, worst, valid, unfinished, broken, ph8
            }
        }' > "$dir/points"
}

# Check one band's points. A point whose last two chains had not both reached tap8 by the end of
# the run, or whose delay still moves, needs a longer run. The delay may move by 0.5% a cycle
# inside the control window and by 1% at its two ends, where the line takes longest to settle from
# its operating point. A pulse lost at start-up, before the chains that are measured, is no fault
# of the line. A point whose last complete chain lost its pulse is kept as passes = 0.
line_check() {
    local band=$1 dir=$TABLES/line_band$1
    rm -f "$dir/unsettled"
    awk -v band="$band" -v grid="${GRID[*]}" '
        BEGIN { split(grid, level, " ") }
        { limit = (level[$1] <= 0.25 || level[$1] >= 0.45) ? 0.01 : 0.005 }
        $2 == 1 && ($4 > limit * $3 || -$4 > limit * $3) {
            printf "band %d point %d: delay still moving by %.2f ps a cycle\n", band, $1, $4; print $1 > (dir "/unsettled"); bad = 1; next }
        $2 == 2 {
            printf "band %d point %d: fewer than two chains reached tap8 after the last loss before the end\n", band, $1; print $1 > (dir "/unsettled"); bad = 1; next }
        $2 == 0 { printf "band %d point %d: passes no edge (%d lost, %d at ph8)\n", band, $1, $9, $10 }
        END { exit bad }' dir="$dir" "$dir/points"
}

# Period and level lengths for a band, from band 0 and the slow pilot. The period is 0.7 of the
# band's delay in mid-window and never shorter than at 4.8 GHz, so that the pulses are about as
# wide as in use. A level holds the warm-up edges (the first) or the settling after its step (the
# others), the two measured edges and the second one's way to tap8.
line_timing() {
    local band=$1 scale=$2
    paste "$TABLES/line_band0/points" "$TABLES/line_band$PILOT/points" | awk -v b="$band" -v pilot="$PILOT" -v scale="$scale" -v warm=$WARM \
        -v settle=$SETTLE -v mid="$(grid_point 0.35)" '
        { fast[NR] = $2 == 1 ? $3 : 0; slow[NR] = $12 == 1 ? $13 : 0; fast_latency[NR] = $5; slow_latency[NR] = $15 }
        # A point that passes no edge takes the value of a neighbouring point, scaled by factor
        # per point toward the slow end
        function fill(list, factor,   k) {
            for (k = 2; k <= NR; k++) if (!list[k] && list[k - 1]) list[k] = factor * list[k - 1]
            for (k = NR - 1; k >= 1; k--) if (!list[k] && list[k + 1]) list[k] = list[k + 1] / factor
        }
        END {
            fill(fast, 1.15); fill(slow, 1.15); fill(fast_latency, 1); fill(slow_latency, 1)
            for (k = 1; k <= NR; k++) {
                delay[k] = fast[k] + (slow[k] - fast[k]) * b / pilot
                transit[k] = delay[k] + fast_latency[k] + (slow_latency[k] - fast_latency[k]) * b / pilot
            }
            period = 0.7 * delay[mid]; if (period < 208.333) period = 208.333
            printf "%.3f", period
            for (k = 1; k <= NR; k++) printf " %d", (k == 1 ? 20 + (warm + 1) * period : settle + 2 * period) + scale * (1.15 * transit[k] + 60)
            printf "\n"
        }'
}

# Write a band's unsettled points as passes = 0, and note them in the table
line_drop() {
    local band=$1 dir=$TABLES/line_band$1 point
    for point in $(sort -u "$dir/unsettled"); do
        say "line band $band: no steady edge at ${GRID[$((point - 1))]} V in the longer run, written as passes = 0"
        echo "# band $band at ${GRID[$((point - 1))]} V: no steady edge at tap8 at a period of $(awk '{ print $1 }' "$dir/timing") ps" >> "$TABLES/dropped"
    done
    awk 'NR == FNR { drop[$1] = 1; next } ($1 in drop) { print $1, 0, 0, 0, 0, 0, 0, 0, 0, 0; next } { print }' \
        "$dir/unsettled" "$dir/points" > "$dir/points.kept" && mv "$dir/points.kept" "$dir/points"
}

# Run band 0 and a slow pilot band first with long levels, to size the others: band 15 where every
# band is measured, band 8 in the lock bench, whose cold start at 4.8 GHz begins there and never
# reaches band 15. The pilots' level lengths hold two settled chains at ss 125 C, the slowest
# corner. Bands between are sized from the two by a straight line in the band code, and
# the lock bench's bands that lock at 4.8 GHz run at that period whatever the line gives, with
# the same two last edges measured. A run too short to settle runs again 1.6 and then 2.5 times
# as long, since the first edges after an operating point can take five cycles to settle at ss.
declare -A SCALES=([1]=1 [2]=1.6 [3]=2.5)
PILOT=15
line_pilots() {
    local attempt pilot timing
    local -A pilot_timing=([0]="208.333 1450 1300 1300 1350 1450 1500 1550" [8]="450 2900 2450 2450 2500 2600 2650 2650"
        [15]="700 4600 3600 3600 3650 3750 3800 3800")
    rm -f "$TABLES/dropped" "$TABLES/step"
    say "line table: bands 0 and $PILOT first"
    for attempt in 1 2 3; do
        for pilot in 0 $PILOT; do
            [ -s "$TABLES/line_band$pilot/points" ] && continue
            timing=$(awk -v scale="${SCALES[$attempt]}" '{ for (i = 2; i <= NF; i++) $i = int(scale * $i); print }' <<< "${pilot_timing[$pilot]}")
            throttle
            line_run "$pilot" $timing &
        done
        wait || true
        for pilot in 0 $PILOT; do
            [ -s "$TABLES/line_band$pilot/points" ] && continue
            [ ! -f "$TABLES/line_band$pilot/failed" ] ||
                fail "line band $pilot: $(cat "$TABLES/line_band$pilot/failed") (see $TABLES/line_band$pilot/run.log)"
            if ! line_measure "$pilot" || ! line_check "$pilot" >> "$LOG"; then
                if (( attempt == 3 )) && [ -s "$TABLES/line_band$pilot/unsettled" ]; then
                    line_drop "$pilot"
                else
                    rm -f "$TABLES/line_band$pilot/points"
                    (( attempt < 3 )) || fail "line band $pilot: too short three times (see $LOG)"
                    say "line band $pilot: running again for longer"
                fi
            fi
        done
    done
    awk '$2 == 1 { n++ } END { exit !(n >= 2) }' "$TABLES/line_band0/points" "$TABLES/line_band$PILOT/points" ||
        fail "line table: band 0 or $PILOT passes edges at fewer than two points"
}

# Run the given bands, JOBS at a time, and run again for longer where needed
line_bands() {
    local attempt scale band timing status
    for attempt in 1 2 3; do
        scale=${SCALES[$attempt]}
        for band in "$@"; do
            [ -s "$TABLES/line_band$band/points" ] && continue
            timing=$(line_timing "$band" "$scale")
            throttle
            say "line table: band $band, period and run lengths $timing ps"
            line_run "$band" $timing &
        done
        wait || true
        for band in "$@"; do
            [ -s "$TABLES/line_band$band/points" ] && continue
            status=0
            if [ -f "$TABLES/line_band$band/failed" ]; then
                say "line band $band: $(cat "$TABLES/line_band$band/failed")"; status=1
            elif ! line_measure "$band" || ! line_check "$band" >> "$LOG"; then
                say "line band $band: runs too short"; status=1
            fi
            if (( status )) && (( attempt == 3 )) && [ -s "$TABLES/line_band$band/unsettled" ]; then
                # A point that has no steady edge at tap8 even in the longer run passes no edge at this period
                line_drop "$band"
            elif (( status )); then
                rm -f "$TABLES/line_band$band/points"
                (( attempt < 3 )) || fail "line band $band failed three times (see $TABLES/line_band$band/run.log and $LOG)"
            fi
        done
    done
}

# Write line.tab from the bands measured so far, and the ph0 latency over their passing points
line_write() {
    local band
    {
        echo "$STAMP"
        [ ! -f "$TABLES/dropped" ] || cat "$TABLES/dropped"
        echo "band vctrl_v delay_ps passes"
        for band in $(seq 0 15); do
            [ -s "$TABLES/line_band$band/points" ] || continue
            awk -v band="$band" -v grid="${GRID[*]}" 'BEGIN { split(grid, v, " ") }
                { printf "%d %.3f %.3f %d\n", band, v[$1], $2 == 1 ? $3 : 0, $2 == 1 }' "$TABLES/line_band$band/points"
        done
    } > "$RUN/line.tab"
    write_latency "$TABLES"/line_band*/points || fail "no band of the line table passes an edge"
}

# Write the mean, lowest and highest ph0 latency over the passing points of the given bands
write_latency() {
    awk '$2 == 1 { s += $5; n++; if (n == 1 || $5 < low) low = $5; if ($5 > high) high = $5 }
        END { if (!n) exit 1; printf "%.3f %.3f %.3f\n", s / n, low, high }' "$@" > "$TABLES/latency"
}

line_table() {
    line_pilots
    line_bands $(seq 1 14)
    line_write
    say "line table: $(awk 'NR > 2 && $4 == 0' "$RUN/line.tab" | wc -l) points pass no edge"
}

# Measure only the bands that the model's cold start at the lock frequency reaches, one at a time
# as it asks for them, since the whole loop and its comparison run in the band where it ends
line_table_lock() {
    local needed asked=0 answer status
    [ -x "$MODEL" ] || fail "the loop model $MODEL is missing (make model)"
    PILOT=8
    line_pilots

    # Measure the bands of the three nominal cold starts first, so that the lock band is found on
    # the same table as they are
    line_write
    blocks_write
    start_figures
    while :; do
        line_write
        blocks_write
        status=0
        answer=$("$MODEL" band --tables "$RUN" --corner "$SIGNOFF_CORNER" --run "$RUN" --freq-ghz "$LOCK_GHZ" \
            2>> "$RUN/model.log") || status=$?
        if (( status == 0 )); then
            LOCK_BAND=$(awk '$1 == "band" && $2 == "=" { print $3 }' <<< "$answer")
            LOCK_CODE=$(awk '$1 == "cold_offset_code" && $2 == "=" { print $3 }' <<< "$answer")
            [ -n "$LOCK_BAND" ] || fail "the model's band run printed no band (see $RUN/model.log)"
            [[ $LOCK_CODE =~ ^-?[0-9]+$ ]] || fail "the model's band run printed no offset code (see $RUN/model.log)"
            break
        fi
        needed=$(awk '$1 == "band_needed" && $2 == "=" { print $3 }' <<< "$answer")
        (( status == 3 )) && [ -n "$needed" ] || fail "the model's band run failed (see $RUN/model.log)"
        [ ! -s "$TABLES/line_band$needed/points" ] || fail "the model asked again for band $needed, which is measured"
        (( ++asked <= 14 )) || fail "the model asked for more than fourteen bands"
        say "line table: the cold start at $LOCK_GHZ GHz reaches band $needed"
        line_bands "$needed"
    done
    say "line table: bands $(ls -d "$TABLES"/line_band* | sed 's/.*line_band//' | sort -n | paste -sd' ') measured;" \
        "the cold start at $LOCK_GHZ GHz ends in band $LOCK_BAND with offset code $LOCK_CODE"

    # Give the model the lock band's own ph0 latency, which differs from the mean over the bands
    # by up to a third of a period
    write_latency "$TABLES/line_band$LOCK_BAND/points" || fail "band $LOCK_BAND passes no edge in the line table"
    LATENCY_FROM="band $LOCK_BAND"
    say "ph0 latency of band $LOCK_BAND: $(awk '{ print $1 }' "$TABLES/latency") ps, the mean of its passing points"
}

# --- cold starts ---

# Find where the nominal cold starts at 2.4, 3.6 and 4.8 GHz end, against the nominal rail
# thresholds. A band that a start reaches and the table lacks is measured and the starts run again,
# as for the lock band. The zone codes are -2 below rail_lo, -1 below near_lo, 0 clear, 1 above
# near_hi and 2 above rail_hi.
START_NAMES=(2p4 3p6 4p8)
start_figures() {
    local needed asked=0 status name key line
    [ -x "$MODEL" ] || fail "the loop model $MODEL is missing (make model)"
    while :; do
        status=0
        "$MODEL" starts --tables "$RUN" --corner "$SIGNOFF_CORNER" --run "$RUN" > "$RUN/starts.figures" \
            2> "$RUN/starts.log" || status=$?
        (( status == 0 )) && break
        needed=$(awk '$1 == "band_needed" && $2 == "=" { print $3 }' "$RUN/starts.figures")
        (( status == 3 )) && [ -n "$needed" ] || fail "the model's starts run failed (see $RUN/starts.log)"
        [ ! -s "$TABLES/line_band$needed/points" ] || fail "the model asked again for band $needed, which is measured"
        (( ++asked <= 14 )) || fail "the cold starts asked for more than fourteen bands"
        say "line table: a nominal cold start reaches band $needed"
        line_bands "$needed"
        line_write
        blocks_write
    done
    for name in "${START_NAMES[@]}"; do
        for key in band vctrl_v zone; do
            grep -q "^start_${name}_$key = -\?[0-9.]*$" "$RUN/starts.figures" ||
                fail "the model printed no start_${name}_$key (see $RUN/starts.log)"
        done
    done
    grep '^cold start at ' "$RUN/starts.log" | while read -r line; do say "$line (model, nominal thresholds)"; done
}

# --- trim table ---

# The trim table's deck and sums are shared with the mismatch bench
source "$ROOT/bench/trim_table.sh"

trim_table() {
    trim_table_run "$TABLES/trim" "$PERIOD_48"
}

trim_write() {
    trim_table_write "$TABLES/trim" "$PERIOD_48" "$RUN/trim.tab" "$STAMP" ||
        fail "trim: no table from $TABLES/trim (see $TABLES/trim/steps.err)"
    say "trim table: $(cat "$TABLES/trim/check")"
}

# --- pump table ---

# The pump's reference follows the band bits, so every band is swept. up_ua and dn_ua hold band 0,
# and the columns up_ua_bandN and dn_ua_bandN hold every band.
pump_table() {
    local dir=$TABLES/pump band file files=()
    write_include "$dir" table_pump ".csparam vlow=0.15 vhigh=0.55 vstep=0.025" ".param vlow=0.15 bit0=0 bit1=0 bit2=0 bit3=0"
    run_deck "$dir" table_pump.sp pump || fail "pump: $(cat "$dir/failed") (see $dir/run.log)"
    for band in $(seq 0 15); do
        file=$dir/pump_$(( (band >> 3) & 1 ))$(( (band >> 2) & 1 ))$(( (band >> 1) & 1 ))$(( band & 1 ))
        [ -s "$file" ] || fail "pump: no sweep of band $band ($file)"
        files+=("$file")
    done
    {
        echo "$STAMP"
        printf 'vctrl_v up_ua dn_ua'
        for band in $(seq 0 15); do printf ' up_ua_band%d dn_ua_band%d' "$band" "$band"; done
        printf '\n'
        paste "${files[@]}" | awk 'NR > 1 {
            printf "%.3f %.3f %.3f", $1, $2 * 1e6, $3 * 1e6
            for (i = 0; i < 16; i++) printf " %.3f %.3f", $(3 * i + 2) * 1e6, $(3 * i + 3) * 1e6
            printf "\n" }'
    } > "$RUN/pump.tab"
    awk 'NR > 2 { for (i = 2; i <= NF; i++) if ($i <= 0) bad = 1 } END { exit bad }' "$RUN/pump.tab" ||
        fail "pump: a current is not positive (see $RUN/pump.tab)"
}

# --- detector, sampler and hold ---

CLOOP_PF=$(awk '/^\.param  *cloop *= *[0-9.]+p/ { sub(/.*= */, ""); sub(/p.*/, ""); print; exit }' "$ROOT/spice/dll_core.sp")
[ -n "$CLOOP_PF" ] || { echo "loop: no .param cloop in spice/dll_core.sp" >&2; exit 2; }
PERIOD_48=208.333

# Two measured cycles give the same charge as four to 0.1% (ff, bands 0 and 15 at 0.35 V)
DETECTOR_CYCLES=5
DETECTOR_MEASURED=2
DETECTOR_LEVEL=0.35
detector_run() {
    local dir=$TABLES/detector
    write_include "$dir" table_detector \
        ".param period=${PERIOD_48}p offset=0 cycles=$DETECTOR_CYCLES measured=$DETECTOR_MEASURED vctrl_level=$DETECTOR_LEVEL" \
        ".param bit0=0 bit1=0 bit2=0 bit3=0"
    run_deck "$dir" table_detector.sp detector
}

SWEEP_START=-14
SWEEP_STEP=2
SWEEP_CYCLES=15
sampler_run() {
    local dir=$TABLES/sampler
    write_include "$dir" table_sampler \
        ".param period=${PERIOD_48}p lead=150p cycles=$SWEEP_CYCLES sweep_start=${SWEEP_START}p sweep_step=${SWEEP_STEP}p"
    run_deck "$dir" table_sampler.sp sampler
}

hold_run() {
    local dir=$TABLES/hold
    write_include "$dir" table_hold ".param cloop=${CLOOP_PF}p vstart=0.20 bit0=0 bit1=0 bit2=0 bit3=0" \
        ".csparam vstart=0.20 stop=10n settled=8n"
    run_deck "$dir" table_hold.sp hold
}

# Offset where the pump's charge per cycle crosses zero, from a line through the points, and the
# pump's transient gain (charge a cycle over offset) in bands 0 and 15
detector_figures() {
    local dir=$TABLES/detector
    awk -v measured=$DETECTOR_MEASURED -v level=$DETECTOR_LEVEL '
        $1 == "point" { n++; x[n] = $3 * 1e12; y[n] = $5; up[n] = $7 * 1e12; dn[n] = $9 * 1e12 }
        $1 == "gain_point" && $2 == "band" && $3 == 15 { m++; gx[m] = $5 * 1e12; gy[m] = $7 }
        END {
            if (n < 3 || m != 2) exit 1
            for (i = 1; i <= n; i++) { sx += x[i]; sy += y[i]; sxx += x[i] * x[i]; sxy += x[i] * y[i] }
            slope = (n * sxy - sx * sy) / (n * sxx - sx * sx); cut = (sy - slope * sx) / n
            top = (gy[2] - gy[1]) / (gx[2] - gx[1])
            if (slope <= 0 || top <= 0) exit 2
            for (i = 1; i <= n; i++) if (x[i] == 0) pulse = up[i] < dn[i] ? up[i] : dn[i]
            if (pulse <= 0) exit 3
            printf "detector_offset_ps = %.3f\nreset_pulse_ps = %.3f\n", cut / slope, pulse
            printf "pump_gain_band0_ua = %.3f\npump_gain_band15_ua = %.3f\npump_gain_vctrl_v = %s\n",
                slope / measured * 1e18, top / measured * 1e18, level
            printf "# pump gains are charge a cycle over offset, measured by the detector deck\n"
        }' "$dir/run.log"
}

# Flip points of the window and el flops, the divider delay and the sampling instant
sampler_figures() {
    local dir=$TABLES/sampler signal
    for signal in ckin_p clk_lg tap0 xsample.clk xsample.true0 xsample.clock_direct; do
        edges "$dir/sampler.dat" "v($signal)" > "$dir/$signal.rise" || return 1
    done
    for signal in xsample.early xsample.low xsample.high; do
        { edges "$dir/sampler.dat" "v($signal)"; edges "$dir/sampler.dat" "v($signal)" --fall; } |
            sort -g > "$dir/$signal.flips" || return 1
    done
    SAMPLER_DIR=$dir awk -v period=$PERIOD_48 -v start=$SWEEP_START -v step=$SWEEP_STEP '
        function load(name, list,   n, t) { n = 0; while ((getline t < (dir name)) > 0) list[++n] = t * 1e12; return n }
        # The flops decide on clock_direct, so a flip belongs to the last clock edge before it, and the
        # k-th clock edge after the first tap0 edge to sweep cycle k.
        function flip(t,   i, n) { n = -1; for (i = 1; i <= nck; i++) if (clock_at[i] > tap[1] && clock_at[i] < t) n++; return start + (n - 0.5) * step }
        function one(name, key,   list, n, i, count, where) {
            n = load(name ".flips", list); count = 0
            for (i = 1; i <= n; i++) if (list[i] > tap[3]) { count++; where = list[i] }
            if (count != 1) { printf "%s flips %d times during the sweep\n", name, count > "/dev/stderr"; bad = 1; return }
            printf "%s = %.3f\n", key, flip(where)
        }
        BEGIN {
            dir = ENVIRON["SAMPLER_DIR"] "/"
            ntap = load("tap0.rise", tap); nck = load("xsample.clock_direct.rise", clock_at)
            one("xsample.low", "window_lo_ps"); one("xsample.high", "window_hi_ps"); one("xsample.early", "el_offset_ps")

            # divider: the last clk_lg edge but one, against the last input edge at least 20 ps before it
            nin = load("ckin_p.rise", input); nclk = load("clk_lg.rise", clock)
            if (nclk < 2) { print "clk_lg has fewer than two rising edges" > "/dev/stderr"; exit 1 }
            edge = clock[nclk - 1]
            for (i = 1; i <= nin; i++) if (input[i] <= edge - 20) last = input[i]
            printf "divider_delay_ps = %.3f\n", edge - last

            # sampling instant: clock at the sense flops, less the tap-to-flop delay of a phase
            nbuf = load("xsample.clk.rise", buffered); ntrue = load("xsample.true0.rise", true0)
            for (i = 1; i <= nbuf; i++) if (buffered[i] >= edge) { tclk = buffered[i]; break }
            for (i = 1; i <= ntrue; i++) if (true0[i] >= tap[ntap - 1]) { ttrue = true0[i]; break }
            if (!tclk || !ttrue) { print "no sampler clock or phase input edge" > "/dev/stderr"; exit 1 }
            printf "sample_delay_ps = %.3f\n", (tclk - edge) - (ttrue - tap[ntap - 1])
            exit bad
        }'
}

# Block figures of the short decks, kept for blocks.txt
BLOCK_FIGURES=""
# Rail thresholds from the ladder in dll_rail: each flag's assert tap and hysteresis as shares of
# vdd. The comparators' own nominal offsets, 1 to 2 mV in the rail bench, are left out.
rail_figures() {
    awk -v vdd="$VDD" '
        /^\.subckt  *dll_rail / { inside = 1; next }
        inside && /^\.ends/ { inside = 0 }
        inside && $1 ~ /^Rladder[0-9]+$/ {
            value = $4; gsub(/[{}]|\*rscale/, "", value); sub(/k$/, "e3", value)
            n = substr($1, 8) + 0; r[n] = value + 0; node[n] = $3; count++ }
        END {
            if (count != 9) exit 1
            for (k = 0; k < 9; k++) total += r[k]
            for (k = 0; k < 9; k++) { sum += r[k]; tap[node[k]] = vdd * sum / total }
            printf "rail_lo_v = %.4f\nnear_lo_v = %.4f\nnear_hi_v = %.4f\nrail_hi_v = %.4f\nrail_hysteresis_v = %.4f\n",
                tap["rail_lo_assert"], tap["near_lo_assert"], tap["near_hi_assert"], tap["rail_hi_assert"],
                tap["rail_lo_release"] - tap["rail_lo_assert"]
            printf "# rail thresholds from the ladder taps of dll_rail at vdd, without comparator offsets\n" }' \
        "$ROOT/spice/dll_rail.sp"
}

block_figures() {
    local detector sampler hold_level hold_tau rail
    detector=$(detector_figures) || fail "detector: no zero-charge offset, pulse or pump gain (see $TABLES/detector/run.log)"
    sampler=$(sampler_figures) || fail "sampler: thresholds not found (see $TABLES/sampler)"
    hold_level=$(awk '$1 == "hold_level" && $2 == "=" { print $3; exit }' "$TABLES/hold/run.log")
    hold_tau=$(awk '$1 == "hold_tau" && $2 == "=" { print $3; exit }' "$TABLES/hold/run.log")
    [ -n "$hold_level" ] && [ -n "$hold_tau" ] || fail "hold: no level or time constant (see $TABLES/hold/run.log)"
    rail=$(rail_figures) || fail "rail: the ladder of nine resistors was not found in spice/dll_rail.sp"
    BLOCK_FIGURES="$detector
$sampler
$rail
hold_level_v = $(calc "$hold_level")
hold_tau_ns = $(calc "$hold_tau * 1e9")
cloop_pf = $(calc "$CLOOP_PF * $SIGNOFF_CSCALE")
vdd_v = $VDD"
}

# Write blocks.txt with the ph0 latency of the line table written last
LATENCY_FROM="the line table"
blocks_write() {
    local latency latency_low latency_high
    read -r latency latency_low latency_high < "$TABLES/latency"
    {
        echo "$STAMP"
        echo "$BLOCK_FIGURES"
        echo "ph0_latency_ps = $latency"
        echo "# ph0 latency $latency_low to $latency_high ps over the passing points of $LATENCY_FROM"
    } > "$RUN/blocks.txt"
}

tables() {
    local started=$SECONDS
    say "tables at $SIGNOFF_CORNER, $SIGNOFF_TEMP C, vdd $VDD V, in $RUN"

    # Run the short benches, then the line
    say "pump, detector, sampler, hold and trim decks"
    local dir
    ( pump_table ) &
    for dir in detector sampler hold trim; do
        throttle
        if [ "$dir" = trim ]; then ( trim_table ) & else ( "${dir}_run" ) & fi
    done
    wait || true
    [ -s "$RUN/pump.tab" ] || fail "pump: no table (see $TABLES/pump/run.log)"
    for dir in detector sampler hold trim; do
        [ ! -f "$TABLES/$dir/failed" ] || fail "$dir: $(cat "$TABLES/$dir/failed") (see $TABLES/$dir/run.log)"
    done
    trim_write
    block_figures
    if [ "$mode" = lock ] || [ "$mode" = ends ]; then line_table_lock; else line_table; fi
    blocks_write
    say "tables written in $((SECONDS - started)) s: $RUN/line.tab, pump.tab, trim.tab, blocks.txt"
    grep -v '^#' "$RUN/blocks.txt" >> "$LOG"
}

# --- model ---

model() {
    [ -x "$MODEL" ] || fail "the loop model $MODEL is missing (make model)"
    say "model figures from the tables of this run"
    local status=0 name
    "$MODEL" figures --tables "$RUN" --corner "$SIGNOFF_CORNER" --run "$RUN" --out "$RUN/model" \
        > "$RUN/model.figures" 2> "$RUN/model.log" || status=$?
    cat "$RUN/model.figures" >> "$LOG"
    (( status == 0 )) || { say "the model failed (see $RUN/model.log)"; return 1; }
    for name in cold_lock_us bands_rejecting_false_lock unlocked_points bw_min_mhz bw_max_mhz bw_ratio; do
        grep -q "^$name = " "$RUN/model.figures" || { say "the model printed no $name (see $RUN/model.log)"; return 1; }
    done
}

# --- whole loop ---

# A time step of a sixtieth of the period, with trap and KLU, runs the whole loop about twice as
# fast as 1 ps steps. At a fiftieth, the tt run collapsed its step at one edge of a far tap.
# SPARSE does not find the operating point of the whole loop. At ff and -40 C a device evaluation
# turns NaN at an accepted time point (within 0.2 ns with a sixtieth, at 4.9 ns with a
# seventy-second and 7.0 ns with a ninetieth), and no shorter retry gets past it, so ff runs at a
# hundred and twentieth from the start. tt and ss at -40 C ran their first nanosecond at a
# sixtieth without it.
LOCK_GHZ=4.8
MODEL_TABLES=$RUN
LOCK_DIVISOR=60
LOCK_DIVISOR_FF=120
LOCK_CYCLES=${LOCK_CYCLES:-200}
START_ERROR=20
PHASES="v(tap0),v(tap1),v(tap2),v(tap3),v(tap4),v(tap5),v(tap6),v(tap7),v(xcore.rep8)"

# At ff the whole loop at a hundred and twentieth would take about 27 minutes of analysis, so the
# specification's two stand-in runs replace it: the model settles the loop from the same start,
# and two short transistor runs, one from the lock point and one from the displaced start, check
# the count and the sign of the correction. The settling run must outlast the logic's lock, which
# needs 16 reads of clk_lg (128 input cycles) after the error enters the window. A reference run
# of 16 cycles traces 12 or 13 after its three opening edges, and must trace at least ten.
SETTLE_CYCLES=600
REFERENCE_CYCLES=16
REFERENCE_TRACED=10

# vctrl at which the band's delay is the period plus the wanted error, from line.tab. The fast
# side (a short delay) is taken where the band reaches it inside the grid, else the slow side.
start_vctrl() {
    local band=$1 period=$2
    awk -v band="$band" -v period="$period" -v error=$START_ERROR '
        # The stage current, and so the inverse delay, is closer to linear in vctrl than the delay.
        function cross(target,   i) {
            for (i = 1; i < n; i++)
                if ((delay[i] - target) * (delay[i + 1] - target) <= 0 && delay[i] != delay[i + 1])
                    return v[i] + (1 / target - 1 / delay[i]) * (v[i + 1] - v[i]) / (1 / delay[i + 1] - 1 / delay[i])
            return ""
        }
        $1 == band && $4 == 1 { n++; v[n] = $2; delay[n] = $3 }
        END {
            if (n < 2) exit 1
            # sort by vctrl
            for (i = 1; i <= n; i++) for (j = i + 1; j <= n; j++) if (v[j] < v[i]) {
                t = v[i]; v[i] = v[j]; v[j] = t; t = delay[i]; delay[i] = delay[j]; delay[j] = t }
            lock = cross(period); fast = cross(period - error); slow = cross(period + error)
            if (lock == "") exit 2
            if (fast != "") printf "%.4f %.4f fast\n", fast, lock
            else if (slow != "") printf "%.4f %.4f slow\n", slow, lock
            else exit 3
        }' "$RUN/line.tab"
}

build_logic() {
    bash "$ROOT/bench/cosim_build.sh" "$1" 2>> "$LOG" || fail "the d_cosim library could not be built (see $LOG)"
}

# Why a deck failed. The simulator's own words for a collapsed step are not repeated, since they
# void a signoff run wherever they are printed.
deck_failure() {
    if grep -qi "timestep too small" "$1/failed"; then
        echo "the time step collapsed"
    else
        cat "$1/failed"
    fi
}

# The offset code of the model's cold start is forced at the start and released after the
# second clk_lg edge, so that the logic tracks from it. A tracking window takes 42 reads, longer
# than the run, so the code cannot move within it.
OFFSET_RELEASE_CYCLES=20

# Run the whole-loop deck in a folder for a number of input cycles from a preset vctrl, with the
# logic library of the lock folder, and note its wall and analysis time
loop_run() {
    local run_dir=$1 vctrl=$2 cycles=$3 divisor=$4 started
    mkdir -p "$run_dir"
    [ "$run_dir" = "$LOCK_DIR" ] || ln -sf "$LOCK_DIR/dll_ctrl_cosim.so" "$run_dir/dll_ctrl_cosim.so"
    write_include "$run_dir" loop \
        ".include $ROOT/spice/dll_line.sp" \
        ".include $ROOT/spice/dll_core.sp" \
        ".param period=${PERIOD}p vctrl_start=$vctrl stop_time=$(calc "($cycles + 0.5) * $PERIOD * 1e-12")" \
        ".param max_step=$(calc "$PERIOD / $divisor")p" \
        ".param forced3=$(((BAND >> 3) & 1)) forced2=$(((BAND >> 2) & 1)) forced1=$(((BAND >> 1) & 1)) forced0=$((BAND & 1))" \
        ".param offset_code=$LOCK_CODE offset_release=$(calc "$OFFSET_RELEASE_CYCLES * $PERIOD")p"
    started=$SECONDS
    run_deck "$run_dir" loop.sp loop || { echo "$((SECONDS - started))" > "$run_dir/wall"; return 1; }
    echo "$((SECONDS - started)) $(awk '/Total analysis time/ { print $NF; exit }' "$run_dir/run.log")" > "$run_dir/wall"
}

# Trace the error of every cycle once three edges have reached ph8, since the first pulses after
# the start can be narrowed and lost
loop_trace() {
    local run_dir=$1 opening
    opening=$(edges "$run_dir/loop.dat" "v(xcore.rep8)" | awk 'NR == 3 { print $1 + 1e-12; exit }')
    [ -n "$opening" ] || fail "fewer than three edges reached ph8 in $run_dir/loop.dat"
    "$MEAS" trace "$run_dir/loop.dat" --phases "v(tap0),v(xcore.rep8)" --via "v(tap4)" --period "$PERIOD" \
        --vdd "$VDD" --from "$opening" > "$run_dir/transistor.trace" || fail "meas trace failed on $run_dir/loop.dat"
}

# vctrl at the first time point at or after a time
vctrl_at() {
    awk -v t="$2" '
        NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(vctrl)") column = i; next }
        $1 >= t { print $column; found = 1; exit }
        END { if (!column || !found) exit 1 }' "$1"
}

volts() { awk -v v="$1" 'BEGIN { printf "%.4f", v }'; }
yes_no() { (( $1 )) && echo yes || echo no; }

# Power over the last cycles of a run
loop_power() {
    local run_dir=$1 cycles=$2 from to
    to=$(awk 'END { print $1 }' "$run_dir/loop.dat")
    from=$(calc "$to - $cycles * $PERIOD * 1e-12")
    "$MEAS" power "$run_dir/loop.dat" "i(vsupply)" --vdd "$VDD" --from "$from" --to "$to" > "$run_dir/power.meas" ||
        fail "meas power failed on $run_dir/loop.dat"
}

# Run the model in the same band from vctrl at ph0 of the first traced cycle, one period before
# the time of its row, so that both start from the same state, and compare the two traces. A
# start too close to lock leaves no step to compare: the row then has no figure and fails, while
# the lock figures of the run still stand.
#
# The model's first clk_lg edge is placed where the transistor divider gave its first one. The
# divider starts some input cycles after the reset, and the model's own start put its enable two
# cycles ahead of the transistors' at ff, which made most of a 25% gap.
model_compare() {
    local run_dir=$1 first_time model_start initial model_initial latency first_clock model_zero
    first_time=$(awk 'NF == 3 && $1 == 0 { print $2 * 1e-9; exit }' "$run_dir/transistor.trace")
    [ -n "$first_time" ] || fail "the transistor trace has no first row ($run_dir/transistor.trace)"
    model_start=$(vctrl_at "$run_dir/loop.dat" "$(calc "$first_time - $PERIOD * 1e-12")") ||
        fail "no v(vctrl) in $run_dir/loop.dat"

    # Place the first clk_lg edge against the model's first input edge
    latency=$(figure ph0_latency_ps "$MODEL_TABLES/blocks.txt") || fail "no ph0_latency_ps in $MODEL_TABLES/blocks.txt"
    first_clock=$(edges "$run_dir/loop.dat" "v(clk_lg)" | awk 'NR == 1 { print $1 * 1e12; exit }')
    [ -n "$first_clock" ] || fail "clk_lg has no rising edge in $run_dir/loop.dat"
    model_zero=$(calc "$first_time * 1e12 - $PERIOD - $latency")
    first_clock=$(calc "$first_clock - $model_zero")
    awk -v t="$first_clock" -v limit="$(calc "8 * $PERIOD")" 'BEGIN { exit !(t >= 0 && t < limit) }' ||
        fail "the first clk_lg edge lies ${first_clock} ps from the model's start, outside its first eight cycles"
    say "model start: first clk_lg edge ${first_clock} ps after the model's first input edge, as on transistors"

    "$MODEL" step --tables "$MODEL_TABLES" --corner "$SIGNOFF_CORNER" --run "$RUN" --line-bands measured --band "$BAND" --offset-code "$LOCK_CODE" --vctrl "$model_start" \
        --freq-ghz "$LOCK_GHZ" --cycles "$LOCK_CYCLES" --first-clock-ps "$first_clock" > "$run_dir/model_step.out" 2> "$run_dir/model.log" ||
        fail "the model's step run failed (see $run_dir/model.log)"
    awk 'BEGIN { print "n error_ps" } !/^#/ { print $1, $2 }' "$run_dir/model_step.out" > "$run_dir/model.trace"
    rm -f "$run_dir/compare.meas"
    if ! "$MEAS" compare "$run_dir/transistor.trace" "$run_dir/model.trace" > "$run_dir/compare.meas" 2> "$run_dir/compare.err"; then
        rm -f "$run_dir/compare.meas"
        say "step_err_pct not measured: $(cat "$run_dir/compare.err")"
    fi

    # Check the start against the wanted error
    initial=$(awk 'NR == 2 { print $3; exit }' "$run_dir/transistor.trace")
    model_initial=$(awk 'NR == 2 { print $2; exit }' "$run_dir/model.trace")
    say "first traced cycle at $(calc "$first_time * 1e9") ns with vctrl $(volts "$model_start") V, error ${initial} ps" \
        "on transistors and ${model_initial} ps in the model; $([ "$SIDE" = fast ] && echo -)$START_ERROR ps wanted at the start"
}

figure() { awk -v key="$1" '$1 == key && $2 == "=" { print $3; found = 1 } END { exit !found }' "$2"; }

lock_whole() {
    local dir=$LOCK_DIR wall analysis logic_lock
    say "whole loop: $LOCK_CYCLES input cycles, time step up to $(calc "$PERIOD / $LOCK_DIVISOR") ps"

    # Hand over to the stand-in runs when the step collapses. The collapse is a NaN from a device
    # evaluation, which a sixtieth of the period met at tt after the taps gained the interpolators'
    # input stages, and a shorter step over the whole run would take it over 25 minutes.
    if ! loop_run "$dir" "$VSTART" "$LOCK_CYCLES" "$LOCK_DIVISOR"; then
        [ "$(deck_failure "$dir")" = "the time step collapsed" ] ||
            fail "whole loop: $(deck_failure "$dir") after $(cat "$dir/wall") s (see $dir/run.log)"
        local at
        at=$(tr '\r' '\n' < "$dir/run.log" | grep -io "small; time = [0-9.e+-]*" | head -n 1 | awk '{ printf "%.3f", $NF * 1e9 }')
        lock_standin "the whole loop's time step collapsed at ${at:-an unknown time} ns at a sixtieth of the period" \
            "(run $dir), and a hundred and twentieth over $LOCK_CYCLES cycles would take over 25 minutes, so"
        return
    fi
    read -r wall analysis < "$dir/wall"
    say "whole loop at $SIGNOFF_CORNER: $wall s wall, ${analysis:-?} s of analysis"

    # Judge the lock over the last cycles, and the power over the same cycles
    "$MEAS" lock "$dir/loop.dat" --period "$PERIOD" --phases "$PHASES" --vdd "$VDD" --cycles 20 > "$dir/lock.meas" ||
        fail "meas lock failed on $dir/loop.dat"
    loop_power "$dir" 20
    loop_trace "$dir"
    model_compare "$dir"
    cat "$dir/lock.meas" "$dir/power.meas" >> "$LOG"
    [ ! -f "$dir/compare.meas" ] || cat "$dir/compare.meas" >> "$LOG"

    # The logic's lock bit at the end of the run
    logic_lock=$(awk -v half="$(calc "$VDD / 2")" 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(lock)") column = i; next }
        END { if (!column) exit 1; print ($column > half) ? 1 : 0 }' "$dir/loop.dat") || fail "no v(lock) in $dir/loop.dat"

    echo "locked = $(figure locked "$dir/lock.meas")"
    echo "phase_err_ps = $(figure phase_err_ps "$dir/lock.meas")"
    echo "power_mw = $(figure power_mw "$dir/power.meas")"
    echo "logic_lock = $logic_lock"
    [ ! -f "$dir/compare.meas" ] || echo "step_err_pct = $(figure step_err_pct "$dir/compare.meas")"
}

# Check a reference run's traced cycles: enough of them, and each ph8 edge within a quarter of a
# period of the next ph0 edge, so that the line spans one period and not two. Prints the count.
reference_count() {
    local run_dir=$1 name=$2 rows
    rows=$(awk 'NR > 1' "$run_dir/transistor.trace" | wc -l)
    (( rows >= REFERENCE_TRACED )) ||
        fail "$name: only $rows cycles traced after the opening edges, $REFERENCE_TRACED or more are needed"
    awk -v quarter="$(calc "$PERIOD / 4")" 'NR > 1 && ($3 > quarter || -$3 > quarter) { bad = 1 } END { exit bad }' \
        "$run_dir/transistor.trace" && echo "$rows 1" || echo "$rows 0"
}

lock_standin() {
    local settle=$LOCK_DIR/settle at_lock=$LOCK_DIR/reference_lock displaced=$LOCK_DIR/reference_step
    local run wall analysis
    say "stand-in runs at $SIGNOFF_CORNER: $* the specification's settling run (model) and reference cycles on" \
        "transistors (schematic) take the whole loop's place"

    # Settle the loop in the model from the whole loop's start
    mkdir -p "$settle"
    "$MODEL" step --tables "$RUN" --corner "$SIGNOFF_CORNER" --run "$RUN" --line-bands measured --band "$BAND" --offset-code "$LOCK_CODE" --vctrl "$VSTART" \
        --freq-ghz "$LOCK_GHZ" --cycles "$SETTLE_CYCLES" > "$settle/step.out" 2> "$settle/model.log" ||
        fail "settling run: the model failed (see $settle/model.log)"
    model_value() { awk -v key="$1" '$1 == "#" && $2 == key && $3 == "=" { print $4; found = 1 } END { exit !found }' "$settle/step.out"; }
    local settle_lock logic_lock settle_error first_lock settle_vctrl losses first_error
    settle_lock=$(model_value lock_one_period) && logic_lock=$(model_value logic_lock) &&
        settle_error=$(model_value end_error_ps) && first_lock=$(model_value first_lock_ns) &&
        settle_vctrl=$(model_value end_vctrl_v) && losses=$(model_value lock_losses) ||
        fail "settling run: the model printed no end state (see $settle/step.out)"
    first_error=$(awk '!/^#/ { print $2; exit }' "$settle/step.out")
    say "settling run (model, on this run's ${SIGNOFF_CORNER} tables, with the Verilated logic and the band forced as on transistors):" \
        "$SETTLE_CYCLES cycles from ${VSTART} V in band $BAND, error ${first_error} ps at the start and ${settle_error} ps" \
        "at the end with vctrl ${settle_vctrl} V, logic lock bit $logic_lock (first set at ${first_lock} ns, lost $losses times)," \
        "lock to one period: $(yes_no "$settle_lock")"

    # Run the two reference decks side by side
    say "reference runs (schematic, the whole-loop deck): $REFERENCE_CYCLES input cycles each with a time step up to" \
        "$(calc "$PERIOD / $LOCK_DIVISOR_FF") ps, one from the lock point ${VLOCK} V of line.tab, one from the start ${VSTART} V"
    ( loop_run "$at_lock" "$VLOCK" "$REFERENCE_CYCLES" "$LOCK_DIVISOR_FF" ) &
    throttle
    ( loop_run "$displaced" "$VSTART" "$REFERENCE_CYCLES" "$LOCK_DIVISOR_FF" ) &
    wait || true
    for run in "$at_lock" "$displaced"; do
        [ -f "$run/wall" ] || fail "reference run in $run did not start"
        read -r wall analysis < "$run/wall"
        grep -q "^loop run complete" "$run/run.log" 2> /dev/null ||
            fail "reference run in $run: $(deck_failure "$run" 2> /dev/null || echo "no end mark") after $wall s (see $run/run.log)"
        say "reference run in $run: $wall s wall, ${analysis:-?} s of analysis"
    done

    # Judge the run from lock: count, window, mean error and drift, power
    local count_lock rows_lock right_count_lock window_lock window_lo window_hi
    loop_trace "$at_lock"
    count_lock=$(reference_count "$at_lock" "reference run from lock")
    read -r rows_lock right_count_lock <<< "$count_lock"
    "$MEAS" lock "$at_lock/loop.dat" --period "$PERIOD" --phases "$PHASES" --vdd "$VDD" --cycles "$rows_lock" \
        > "$at_lock/lock.meas" || fail "meas lock failed on $at_lock/loop.dat"
    loop_power "$at_lock" "$REFERENCE_TRACED"
    window_lo=$(figure window_lo_ps "$RUN/blocks.txt") && window_hi=$(figure window_hi_ps "$RUN/blocks.txt") ||
        fail "no window_lo_ps or window_hi_ps in $RUN/blocks.txt"
    window_lock=$(awk -v low="$window_lo" -v high="$window_hi" 'NR > 1 && ($3 <= low || $3 >= high) { bad = 1 }
        END { print bad ? 0 : 1 }' "$at_lock/transistor.trace")
    cat "$at_lock/lock.meas" "$at_lock/power.meas" >> "$LOG"
    say "reference run from lock (schematic): $rows_lock cycles traced, error $(awk 'NR == 2 { print $3 }' "$at_lock/transistor.trace")" \
        "to $(awk 'END { print $3 }' "$at_lock/transistor.trace") ps, mean $(figure phase_err_mean_ps "$at_lock/lock.meas") ps," \
        "drift $(figure err_drift_ps "$at_lock/lock.meas") ps over them; one period: $(yes_no "$right_count_lock")," \
        "inside the window of $window_lo to $window_hi ps: $(yes_no "$window_lock")"

    # Judge the run from the displaced start: count, and the sign of its correction
    local count_step rows_step right_count_step first_time first head tail vctrl_first vctrl_end right_sign
    loop_trace "$displaced"
    count_step=$(reference_count "$displaced" "reference run from the displaced start")
    read -r rows_step right_count_step <<< "$count_step"
    first_time=$(awk 'NR == 2 { print $2 * 1e-9 }' "$displaced/transistor.trace")
    vctrl_first=$(vctrl_at "$displaced/loop.dat" "$first_time") || fail "no v(vctrl) in $displaced/loop.dat"
    vctrl_end=$(awk 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(vctrl)") column = i } END { print $column }' "$displaced/loop.dat")
    read -r first head tail <<< "$(awk 'NR > 1 { e[++n] = $3 < 0 ? -$3 : $3; if (n == 1) first = $3 }
        END { print first, (e[1] + e[2] + e[3]) / 3, (e[n - 2] + e[n - 1] + e[n]) / 3 }' "$displaced/transistor.trace")"
    # An early ph8 (negative error) needs more delay, so a lower vctrl
    right_sign=$(awk -v first="$first" -v head="$head" -v tail="$tail" -v from="$vctrl_first" -v to="$vctrl_end" \
        'BEGIN { print ((first >= 5 || first <= -5) && tail < head && (first > 0 ? to > from : to < from)) ? 1 : 0 }')
    say "reference run from the displaced start (schematic): $rows_step cycles traced, mean error magnitude ${head} ps" \
        "over the first three and ${tail} ps over the last three, vctrl from $(volts "$vctrl_first") V to $(volts "$vctrl_end") V;" \
        "one period: $(yes_no "$right_count_step"), right sign: $(yes_no "$right_sign")"
    model_compare "$displaced"
    [ ! -f "$displaced/compare.meas" ] || cat "$displaced/compare.meas" >> "$LOG"

    # Name the run behind each figure
    local locked=0
    (( settle_lock && right_count_lock && window_lock && right_count_step && right_sign )) && locked=1
    say "figures at $SIGNOFF_CORNER from the stand-in runs: locked from the settling run (model) and both reference runs (schematic)," \
        "phase_err_ps and power_mw from the reference run from lock (schematic), logic_lock from the settling run (model)," \
        "step_err_pct from the reference run from the displaced start against the model"
    echo "locked = $locked"
    echo "phase_err_ps = $(figure phase_err_ps "$at_lock/lock.meas")"
    echo "power_mw = $(figure power_mw "$at_lock/power.meas")"
    echo "logic_lock = $logic_lock"
    [ ! -f "$displaced/compare.meas" ] || echo "step_err_pct = $(figure step_err_pct "$displaced/compare.meas")"
}

# --- window ends ---

# The band whose lock point at 4.8 GHz lies nearest each end of the control window, the offset
# code forced so that the model locks 20 mV inside that end, and a reference run on transistors
# from 20 ps away on the window's inner side, against the model from the same start. The code
# stands in for a calibrated detector offset of a few ps, which moves the lock point as a band
# step cannot: one band moves it by about 120 mV.
ENDS_INSIDE=0.02
ENDS_MARGIN=0.03

# Lock point of every measured band at the period, from line.tab, as "band vctrl" lines
band_locks() {
    awk -v period="$PERIOD" '
        $4 == 1 { n[$1]++; v[$1, n[$1]] = $2; d[$1, n[$1]] = $3 }
        END {
            for (b = 0; b < 16; b++) {
                for (i = 1; i < n[b]; i++)
                    if ((d[b, i] - period) * (d[b, i + 1] - period) <= 0 && d[b, i] != d[b, i + 1]) {
                        x = v[b, i] + (1 / period - 1 / d[b, i]) * (v[b, i + 1] - v[b, i]) / (1 / d[b, i + 1] - 1 / d[b, i])
                        printf "%d %.4f\n", b, x
                        break
                    }
            }
        }' "$RUN/line.tab"
}

# Settled vctrl and error of the model in a band with a forced code, 600 cycles from the window's
# middle. The error is taken in front of the trims, so a large code settles outside the sampler's
# window, where the logic never asserts lock. The step runs need no lock, so only a settled error
# is asked for: its last 20 cycles within 0.1 ps.
model_lock() {
    local tables=$1 band=$2 code=$3
    "$MODEL" step --tables "$tables" --corner "$SIGNOFF_CORNER" --run "$RUN" --line-bands measured --band "$band" \
        --offset-code "$code" --vctrl 0.35 --freq-ghz "$LOCK_GHZ" --cycles "$SETTLE_CYCLES" 2>> "$RUN/model.log" |
        awk -v cycles="$SETTLE_CYCLES" '
            !/^#/ && $1 >= cycles - 20 { if (n++ == 0 || $2 < low) low = $2; if (n == 1 || $2 > high) high = $2; last = $2 }
            $1 == "#" && $2 == "end_vctrl_v" { vctrl = $4 }
            END { if (vctrl == "" || n < 20 || high - low > 0.1) exit 1; printf "%s %.3f\n", vctrl, last }'
}

# Table folder of one end, with the band's own ph0 latency
ends_tables() {
    local dir=$1 band=$2
    mkdir -p "$dir"
    cp "$RUN/line.tab" "$RUN/pump.tab" "$RUN/trim.tab" "$dir/"
    write_latency "$TABLES/line_band$band/points" || fail "band $band passes no edge in the line table"
    awk -v latency="$(awk '{ print $1 }' "$TABLES/latency")" '$1 == "ph0_latency_ps" { $3 = latency } $1 != "#" || NR == 1 { print }' \
        "$RUN/blocks.txt" > "$dir/blocks.txt"
}

# Offset code that brings the model's lock point to a target, by secant steps from the cold code.
# A lock point already within the margin of its end keeps the cold code. Prints the code, the
# lock point and the settled error in front of the trims.
ends_code() {
    local tables=$1 band=$2 target=$3 end=$4 code=$COLD_CODE next vctrl error previous_code="" previous_vctrl="" attempt
    read -r vctrl error <<< "$(model_lock "$tables" "$band" "$code")"
    [ -n "$error" ] || fail "ends: the model does not settle in band $band with code $code"
    say "ends: band $band, code $code: the model settles at $vctrl V with $error ps in front of the trims"
    if ends_near "$vctrl" "$end"; then
        echo "$code $vctrl $error"
        return
    fi
    for attempt in 1 2 3 4 5 6; do
        awk -v v="$vctrl" -v t="$target" 'BEGIN { exit !(v - t < 0.005 && t - v < 0.005) }' && break
        if [ -z "$previous_code" ] || [ "$previous_vctrl" = "$vctrl" ]; then
            next=$((code + 10))
        else
            next=$(awk -v c0="$previous_code" -v v0="$previous_vctrl" -v c1="$code" -v v1="$vctrl" -v t="$target" \
                'BEGIN { c = c1 + (t - v1) * (c1 - c0) / (v1 - v0); c = c < 0 ? int(c - 0.5) : int(c + 0.5)
                    if (c > 127) c = 127; if (c < -127) c = -127; print c }')
        fi
        [ "$next" != "$code" ] || break
        previous_code=$code previous_vctrl=$vctrl code=$next
        read -r vctrl error <<< "$(model_lock "$tables" "$band" "$code")"
        [ -n "$error" ] || fail "ends: the model does not settle in band $band with code $code"
        say "ends: band $band, code $code: the model settles at $vctrl V with $error ps in front of the trims"
    done
    echo "$code $vctrl $error"
}

# Whether a lock point lies inside the window within the margin of its end
ends_near() {
    awk -v v="$1" -v e="$2" -v m="$ENDS_MARGIN" 'BEGIN { d = e == "slow" ? v - 0.25 : 0.45 - v; exit !(d >= 0 && d <= m) }'
}

# vctrl where the band's delay is the delay at a lock point plus an error, from line.tab
ends_start() {
    local band=$1 lock=$2 error=$3
    awk -v band="$band" -v lock="$lock" -v error="$error" '
        function at(x,   i) {
            for (i = 1; i < n; i++)
                if (x >= v[i] && x <= v[i + 1])
                    return 1 / (1 / delay[i] + (x - v[i]) * (1 / delay[i + 1] - 1 / delay[i]) / (v[i + 1] - v[i]))
            return ""
        }
        function cross(target,   i) {
            for (i = 1; i < n; i++)
                if ((delay[i] - target) * (delay[i + 1] - target) <= 0 && delay[i] != delay[i + 1])
                    return v[i] + (1 / target - 1 / delay[i]) * (v[i + 1] - v[i]) / (1 / delay[i + 1] - 1 / delay[i])
            return ""
        }
        $1 == band && $4 == 1 { n++; v[n] = $2; delay[n] = $3 }
        END {
            for (i = 1; i <= n; i++) for (j = i + 1; j <= n; j++) if (v[j] < v[i]) {
                t = v[i]; v[i] = v[j]; v[j] = t; t = delay[i]; delay[i] = delay[j]; delay[j] = t }
            d = at(lock); if (d == "") exit 1
            x = cross(d + error); if (x == "") exit 2
            printf "%.4f\n", x
        }' "$RUN/line.tab"
}

ends() {
    local locks slow_band fast_band end band target code lock error start dir name side status=0
    LOCK_DIR=$RUN/ends
    mkdir -p "$LOCK_DIR"
    PERIOD=$(calc "1000 / $LOCK_GHZ")
    COLD_CODE=$LOCK_CODE

    # Measure the cold start's neighbours too, so that both ends have a band
    line_bands $(seq $((LOCK_BAND > 0 ? LOCK_BAND - 1 : 0)) $((LOCK_BAND < 15 ? LOCK_BAND + 1 : 15)))
    line_write
    locks=$(band_locks)
    say "ends: lock points at $LOCK_GHZ GHz in line.tab: $(paste -sd, <<< "$locks" | sed 's/,/, /g')"
    slow_band=$(awk '$2 >= 0.25 && (best == "" || $2 < lowest) { best = $1; lowest = $2 } END { print best }' <<< "$locks")
    fast_band=$(awk '$2 <= 0.45 && (best == "" || $2 > highest) { best = $1; highest = $2 } END { print best }' <<< "$locks")
    [ -n "$slow_band" ] && [ -n "$fast_band" ] || fail "ends: no measured band locks inside the control window at $LOCK_GHZ GHz"

    build_logic "$LOCK_DIR"
    local divisor=$LOCK_DIVISOR
    [ "$SIGNOFF_CORNER" != ff ] || divisor=$LOCK_DIVISOR_FF
    for end in slow fast; do
        dir=$LOCK_DIR/$end
        if [ "$end" = slow ]; then band=$slow_band target=$(calc "0.25 + $ENDS_INSIDE") side=-$START_ERROR
        else band=$fast_band target=$(calc "0.45 - $ENDS_INSIDE") side=$START_ERROR; fi
        ends_tables "$dir" "$band"
        rm -f "$dir/operating_point"

        # Report an end that cannot be placed, and go on with the other
        read -r code lock error <<< "$(ends_code "$dir" "$band" "$target" "$end")"
        if [ -z "$error" ] || ! ends_near "$lock" "$end"; then
            say "ends: $end end: no code brings the model's lock point in band $band within" \
                "$(calc "$ENDS_MARGIN * 1000") mV of the end (last code ${code:-none}, ${lock:-no} V)"
            status=1; continue
        fi
        if ! start=$(ends_start "$band" "$lock" "$side"); then
            say "ends: $end end: band $band has no vctrl $START_ERROR ps from its lock point at $lock V"
            status=1; continue
        fi
        echo "$band $code $lock $start $error" > "$dir/operating_point"
        say "ends: $end end in band $band with offset code $code, model lock point $lock V and $error ps in front of the trims," \
            "start at $start V"
        BAND=$band LOCK_CODE=$code
        ( loop_run "$dir" "$start" "$REFERENCE_CYCLES" "$divisor" ) &
        throttle
    done
    say "ends: reference runs (schematic, the whole-loop deck) of $REFERENCE_CYCLES input cycles with a time step up to" \
        "$(calc "$PERIOD / $divisor") ps, both ends side by side"
    wait || true

    # Compare each end's run with the model from the same start
    for end in slow fast; do
        dir=$LOCK_DIR/$end
        [ -f "$dir/operating_point" ] || continue
        read -r band code lock start error < "$dir/operating_point"
        if ! grep -q "^loop run complete" "$dir/run.log" 2> /dev/null; then
            say "ends: $end end: the reference run failed: $(deck_failure "$dir" 2> /dev/null || echo "no end mark") (see $dir/run.log)"
            status=1; continue
        fi
        say "ends: $end end: reference run in $(awk '{ print $1 }' "$dir/wall") s wall, $(awk '{ print $2 }' "$dir/wall") s of analysis"
        BAND=$band LOCK_CODE=$code MODEL_TABLES=$dir SIDE=$([ "$end" = slow ] && echo fast || echo slow)
        loop_trace "$dir"
        model_compare "$dir"
        [ -f "$dir/compare.meas" ] || { status=1; continue; }
        say "ends: $end end: transistors from $(awk 'NR == 2 { print $3 }' "$dir/transistor.trace") to" \
            "$(awk 'END { print $3 }' "$dir/transistor.trace") ps, vctrl to $(awk 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(vctrl)") c = i } END { printf "%.4f", $c }' "$dir/loop.dat") V"
        for name in step_err_pct initial_err_ps worst_cycle; do
            echo "${end}_$name = $(figure "$name" "$dir/compare.meas")"
        done

        # Give the worst gap also as a share of the step to the settled error, since step_err_pct
        # divides by the first error alone and a forced code moves the settled error off zero
        awk -v share="$(figure step_err_pct "$dir/compare.meas")" -v first="$(figure initial_err_ps "$dir/compare.meas")" \
            -v settled="$error" -v end="$end" 'BEGIN {
                gap = share / 100 * (first < 0 ? -first : first); step = first - settled; if (step < 0) step = -step
                printf "%s_gap_ps = %.3f\n%s_step_ps = %.3f\n%s_gap_of_step_pct = %.3f\n", end, gap, end, step, end, 100 * gap / step }'
        echo "${end}_band = $band"
        echo "${end}_offset_code = $code"
        echo "${end}_lock_v = $lock"
        echo "${end}_lock_error_ps = $error"
        echo "${end}_start_v = $start"
    done
    return $status
}

lock() {
    local start
    LOCK_DIR=$RUN/lock
    mkdir -p "$LOCK_DIR"
    PERIOD=$(calc "1000 / $LOCK_GHZ")
    BAND=$LOCK_BAND
    start=$(start_vctrl "$BAND" "$PERIOD") || fail "band $BAND of line.tab has no vctrl for a delay of ${PERIOD} +/- $START_ERROR ps"
    read -r VSTART VLOCK SIDE <<< "$start"
    say "band $BAND from the model's cold start, lock near ${VLOCK} V in line.tab, start at ${VSTART} V on the $SIDE side"

    build_logic "$LOCK_DIR"
    if [ "$SIGNOFF_CORNER" = ff ]; then
        lock_standin "the whole loop needs a time step of a hundred and twentieth of the period here, and its" \
            "$LOCK_CYCLES cycles take about 27 minutes of analysis, over the 25 minutes a corner, so"
    else
        lock_whole
    fi
}

case $mode in
    tables)
        tables ;;
    model)
        tables
        start_figures
        cat "$RUN/starts.figures" >> "$LOG"
        model || exit 1
        cat "$RUN/starts.figures" "$RUN/model.figures" ;;
    lock)
        tables
        cat "$RUN/starts.figures" >> "$LOG"
        cat "$RUN/starts.figures"
        lock ;;
    ends)
        tables
        ends || { times > "$RUN/times"; exit 1; } ;;
esac

# Report the CPU time of every simulation and measurement of the bench
times > "$RUN/times"
say "CPU time of the bench's simulations: $(awk 'NR == 2 { print $1, "user,", $2, "system" }' "$RUN/times")"
