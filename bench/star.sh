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
    "$ROOT/bench/draws.sh")
for file in "${INPUTS[@]}"; do
    [ -f "$file" ] || { echo "$mode: $file is missing" >&2; exit 2; }
done
command -v ngspice > /dev/null || { echo "$mode: ngspice is not on the PATH" >&2; exit 2; }
[ -x "$MEAS" ] || { echo "$mode: $MEAS is missing (make meas)" >&2; exit 2; }
for cell in dll_rx dll_stage dll_drv dll_branch dll_pfd dll_cp dll_bias dll_div8 dll_sample dll_load dll_pi dll_pi_load; do
    grep -qi "^\.subckt  *$cell " "$SIGNOFF_NETLIST" ||
        { echo "$mode: $cell is not in $SIGNOFF_NETLIST; list it in the bench's cells" >&2; exit 2; }
done
source "$ROOT/bench/draws.sh"

VDD=$SIGNOFF_VDD
WSCALE=$SIGNOFF_WSCALE
RUN=$SIGNOFF_DIR
LOG=$RUN/$mode.log
FREQ_GHZ=4.8
PERIOD=$(awk -v f=$FREQ_GHZ 'BEGIN { printf "%.3f", 1000 / f }')
SEEDS=${SEEDS:-1}
JOBS=${JOBS:-$(( $(nproc) >= 4 ? 2 : 1 ))}
[[ $SEEDS =~ ^[1-9][0-9]*$ ]] || { echo "$mode: SEEDS must be a positive count, not '$SEEDS'" >&2; exit 2; }
[[ $JOBS =~ ^[1-9][0-9]*$ ]] || { echo "$mode: JOBS must be a positive count, not '$JOBS'" >&2; exit 2; }
: > "$LOG"

say() { echo "$mode: $*" >&2; echo "$*" >> "$LOG"; }
fail() { say "$*"; exit 1; }
calc() { awk "BEGIN { printf \"%.6g\\n\", ($1) }"; }

# --- runs ---

# The clock crosses vdd/2 rising at 30 ps and every period after. A lock run warms up for four
# cycles, from which the pump's charge a cycle has settled within 0.1 ps of error, and measures
# two. A band run reads only the span, also after four cycles, since at ss the span of the third
# and fourth still lay 14 ps from its settled value. With a largest step of a hundred and
# twentieth of the period, spacings and skews came within 0.05 ps of a step half as long, and
# absolute edge times 0.2 to 0.35 ps later; a sixtieth collapsed the step at tt.
CLOCK_AT=30
WARM=4
CYCLES=2
BAND_WARM=4
BAND_CYCLES=2
DIVISORS=(120 180 240)
SHUNT=1e8           # ohm from every node to ground, for the operating point at the cold corners
SHUNT_RETRY=1e7
TAIL=1.6            # periods after the last measured input edge, for its edges to reach ph8
# ps of static error that the residual current may stand for. The skew hardly moves with a
# fraction of a ps of lock error, so the nominal lock takes the coarse tolerance. The step table
# does move with it (at tt 0.32 ps moved dnl_steps from 0.488 to 0.501), so ahead of a step table
# the light search goes on to the seeds' fine tolerance.
TOLERANCE=0.1
NOMINAL_TOLERANCE=0.5
TABLE_TOLERANCE=$TOLERANCE
# ps of light-set residual at which the nominal search moves to the full set, where the full set
# takes no step table. The full set's first run then takes the point that the next light run
# would have taken.
HANDOVER=""
NOMINAL_HANDOVER=3
# The search may leave the control window (0.25 to 0.45 V), as the loop's own vctrl can, within
# the range over which the pump table is measured. A lock point outside the window is logged.
SEARCH_LOW=0.15     # V
SEARCH_HIGH=0.55
LOST_STEP=0.03      # V up from a run whose phases lose their cycles
MAX_RUNS=14         # ss took eight, since its pump current bends sharply near lock
# Slopes at the start of a search, measured at tt in band 1
START_SPAN_SLOPE=-340   # ps/V of far-tap span
START_SLOPE=-100        # uA/V of pump current
START_PER_UA=3.3        # ps of error a uA
FAR="v(tap0),v(tap1),v(tap2),v(tap3),v(tap4),v(tap5),v(tap6),v(tap7),v(xcore.rep8)"
# The band deck has no taps between ph0 and ph8, so its chain runs through the line's own later
# phases. Each hop stays under half a period while the driver and branch take less than that.
BAND_CHAIN="v(tap0),v(tap0),v(tap0),v(tap0),v(ph4_p),v(ph5_p),v(ph6_p),v(ph7_p),v(rep8)"
# Periods that each code of the step table holds. The table reads the last rising edge of each
# hold, so that a whole cycle of the new code, falling edge included, comes before it.
HOLD_PERIODS=2
CODES=17

# The sampler loads the far tap only through its input inverters and its ph0 and ph8 trees; its
# sixteen sense flops and twelve output latches sit two inverters behind them and decide nothing
# that these benches read, yet they are 440 of the star deck's 1500 transistors. The benches
# therefore run a copy of the cells in which each sense flop is replaced by the 0.1 fF gate load
# of its input pair on each data line, and each output latch, whose inputs are the flops' outputs,
# is left out. dll_sample's input inverters, clock buffer and trees stay as drawn. The whole-loop
# bench runs the sampler whole.
#
# With offsets (a sigma given), the copy is made from the drawn netlist, and each replaced
# instance keeps its place in the sequence of draws: its replacement line draws once for every
# transistor of the replaced cell and multiplies the draws by zero, so every other transistor
# takes the offset that it takes in the whole circuit of the same seed. Prints the number of
# instances replaced and fails unless it is 28.
SAMPLER_FLOPS=28
light_sampler() {
    local in=$1 out=$2 sigma=${3:-} replaced
    mkdir -p "$(dirname "$out")" || return 1
    replaced=$(awk -v out="$out" -v sigma="$sigma" '
        # Transistors of each nested cell, counted on a first pass
        FNR == NR {
            if ($1 == ".subckt") cell = $2
            else if ($1 == ".ends") cell = ""
            else if (cell != "" && $0 ~ /^[Nn]/) devices[cell]++
            next
        }
        function draws(cell,   k, sum) {
            if (sigma == "") return ""
            sum = ""
            for (k = 1; k <= devices[cell]; k++) sum = sum (k > 1 ? "+" : "") "agauss(0," sigma ",1)"
            return "+0*(" sum ")"
        }
        /^\.subckt[ \t]+dll_sample[ \t]/ { inside = 1 }
        inside && /^\.ends[ \t]+dll_sample/ { inside = 0 }
        inside && /^[Xx]/ && $NF == "sense_flop" {
            print "* " $0 " -- replaced by its input pair'"'"'s gate load" > out
            printf "C%s_d %s vss {0.1f%s}\nC%s_db %s vss 0.1f\n", $1, $2, draws("sense_flop"), $1, $3 > out
            n++; next }
        inside && /^[Xx]/ && $NF == "output_latch" {
            print "* " $0 " -- left out" > out
            if (sigma != "") printf "C%s_draws %s vss {0%s}\n", $1, $2, draws("output_latch") > out
            n++; next }
        { print > out }
        END { print n + 0; if (devices["sense_flop"] < 1 || devices["output_latch"] < 1) exit 1 }' "$in" "$in") || return 1
    [ "$replaced" = "$SAMPLER_FLOPS" ] || { echo "$mode: $replaced sampler flops and latches replaced, $SAMPLER_FLOPS expected" >&2; return 1; }
    echo "$replaced"
}
CELLS=$RUN/cells/$(basename "$SIGNOFF_NETLIST")
light_sampler "$SIGNOFF_NETLIST" "$CELLS" > /dev/null || fail "the sampler's load copy of $SIGNOFF_NETLIST could not be written"

# Write the includes that set one run's operating point and its lane set
# Seed 0 is the circuit without offsets. The seed option goes ahead of the corner header, since
# ngspice takes the first that it reads. The lane set comes after the core in the deck, so the
# core's transistors take the same draws whichever set a run uses.
write_include() {
    local dir=$1 seed=$2 band=$3 vctrl=$4 stop=$5 deck=$6 starts=${7:-}
    local cells=$CELLS line=$ROOT/spice/dll_line.sp core=$ROOT/spice/dll_core.sp lane=$ROOT/bench/lane.sp
    local start stepping=1 lanes=1 set=$ROOT/bench/star_lanes.sp
    if (( seed > 0 )); then
        cells=$RUN/drawn/$(basename "$SIGNOFF_NETLIST"); line=$RUN/drawn/dll_line.sp
        core=$RUN/drawn/dll_core.sp; lane=$RUN/drawn/lane.sp
    fi
    [ "$deck" = full ] || { lanes=0; set=$ROOT/bench/star_loads.sp; }
    [ "$deck" != band ] || set=""
    mkdir -p "$dir"

    # Codes that do not step change after the stop, so that their sources set no breakpoint
    if [ -z "$starts" ]; then
        stepping=0
        starts=$(for _ in 1 2 3 4; do calc "$stop + 1000"; done | paste -sd' ')
    fi
    read -r -a start <<< "$starts"
    {
        echo "* star operating point, seed $seed, $deck deck"
        (( seed == 0 )) || echo ".option seed=$seed"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $cells"
        echo ".include $line"
        echo ".include $core"
        echo ".include $lane"
        echo ".include $ROOT/bench/table_loads.sp"
        echo ".param period=${PERIOD}p vctrl_level=$vctrl"
        echo ".param bit0=$((band & 1)) bit1=$(((band >> 1) & 1)) bit2=$(((band >> 2) & 1)) bit3=$(((band >> 3) & 1))"
        echo ".param stop_time=${stop}p"
        echo ".param max_step=$(calc "$PERIOD / ${DIVISORS[0]}")p"
        echo ".param lanes=$lanes stepping=$stepping hold=$(calc "$HOLD_PERIODS * $PERIOD")p"
        echo ".param code_start0=${start[0]}p code_start1=${start[1]}p code_start2=${start[2]}p code_start3=${start[3]}p"
        echo ".option rshunt=$SHUNT"
    } > "$dir/star.inc"
    [ -z "$set" ] || echo ".include $set" > "$dir/lanes.inc"
}

# Run the deck in its folder and check that it reached its end
# A transient whose time step collapses runs again with a shorter largest step. A shorter step,
# once needed, stays for the runs that start later. An operating point that fails runs once
# more with the shunts at 10 Mohm, and the log names each run that needed it. At ff the retry
# moved the nominal pump current by 0.26 uA, about 0.4 ps of static error. The deck's start levels
# (review R31) let every run of the ff mismatch bench converge at 100 Mohm.
run_deck() {
    local dir=$1 deck=${2:-star}
    if ! run_steps "$dir" "$deck" && grep -qi "operating point could not" "$dir/run.log"; then
        echo "$mode: the operating point failed in $dir at $SHUNT ohm of shunt, running again at $SHUNT_RETRY ohm" >&2
        echo "operating point at $SHUNT_RETRY ohm of shunt: $dir" >> "$LOG"
        sed -i "s|^\.option rshunt=.*|.option rshunt=$SHUNT_RETRY|" "$dir/star.inc"
        run_steps "$dir" "$deck"
        return
    fi
    [ ! -f "$dir/failed" ]
}

# The star deck writes star.dat and the band deck band.dat, each with its own end mark.
run_steps() {
    local dir=$1 deck=$2 index pattern="^error|timestep too small|aborted|interrupted|no such vector|cannot open|error on line"
    local data=star.dat mark="star run complete"
    [ "$deck" = star ] || { data=band.dat; mark="band run complete"; }
    for (( index = 0; index < ${#DIVISORS[@]}; index++ )); do
        [ ! -f "$RUN/divisor_index" ] || (( index >= $(cat "$RUN/divisor_index") )) || continue
        sed -i "s|^\.param max_step=.*|.param max_step=$(calc "$PERIOD / ${DIVISORS[$index]}")p|" "$dir/star.inc"
        rm -f "$dir/failed" "$dir/$data"
        if ! (cd "$dir" && ngspice -b "$ROOT/bench/$deck.sp" > run.log 2>&1); then
            echo "ngspice exited non-zero" > "$dir/failed"; return 1
        fi
        if grep -qi "operating point could not" "$dir/run.log"; then
            echo "the operating point failed" > "$dir/failed"; return 1
        fi
        if tr '\r' '\n' < "$dir/run.log" | grep -qiE "$pattern"; then
            tr '\r' '\n' < "$dir/run.log" | grep -iE "$pattern" | sed 's/.*doAnalyses: *//' | head -n 2 > "$dir/failed"
            if grep -qi "timestep too small" "$dir/failed"; then
                echo "$mode: the time step collapsed in $dir at 1/${DIVISORS[$index]} of the period" >&2
                echo $((index + 1)) > "$RUN/divisor_index"
                echo "the time step collapsed at 1/${DIVISORS[$index]} of the period" > "$dir/failed"
                continue
            fi
            return 1
        fi
        grep -q "^$mark" "$dir/run.log" || { echo "no end mark" > "$dir/failed"; return 1; }
        [ -s "$dir/$data" ] || { echo "no data" > "$dir/failed"; return 1; }
        return 0
    done
    return 1
}

# Stop time in ps after a number of input cycles
stop_after() { calc "$CLOCK_AT + ($1 + $TAIL) * $PERIOD"; }

# Analysis time of a run, in s
analysis_time() { awk '/Total analysis time/ { print $NF; exit }' "$1/run.log"; }

# Keep the rows of a run up to a time in ps, so that its lock window is the end of the data
cut_rows() {
    awk -v end="$(calc "$2 * 1e-12")" 'NR == 1 || $1 <= end * (1 + 1e-9)' "$1/star.dat" > "$1/lock.dat" &&
        [ "$(wc -l < "$1/lock.dat")" -gt 2 ]
}

# Span of the far tap, ph0 to ph8, over the last cycles of a table; fails when a cycle is lost
far_span() {
    "$MEAS" lock "$1/$2" --period "$PERIOD" --phases "${4:-$FAR}" --vdd "$VDD" --cycles "$3" --window 1000 > "$1/far.meas" \
        2> "$1/far.err" || return 1
    awk '$1 == "span_ps" { print $3 }' "$1/far.meas"
}

# Run one band at the hold level on the band deck and print the far tap's span, or "lost"
band_run() {
    local band=$1 vctrl=$2 dir=$RUN/band$1 span
    write_include "$dir" 0 "$band" "$vctrl" "$(stop_after $((BAND_WARM + BAND_CYCLES - 1)))" band
    run_deck "$dir" star_band || return 1
    echo "band $band run: $(analysis_time "$dir") s" >> "$LOG"
    span=$(far_span "$dir" band.dat "$BAND_CYCLES" "$BAND_CHAIN") || { echo lost; return 0; }
    echo "$span"
}

# Run one lock point and print "current_ua span_ps error_ps", with span and error "lost" when the
# phases lose their cycles. The pump's current is the holding source's mean over whole input
# cycles, positive for UP. A run with code starts steps the codes after its lock window, and
# lock.dat keeps the rows up to the window's end for the lock's own figures.
lock_run() {
    local dir=$1 seed=$2 band=$3 vctrl=$4 deck=$5 starts=${6:-} current span error stop lock_end
    lock_end=$(stop_after $((WARM + CYCLES)))
    stop=$lock_end
    [ -z "$starts" ] || stop=$(steps_stop "$starts")
    write_include "$dir" "$seed" "$band" "$vctrl" "$stop" "$deck" "$starts"
    run_deck "$dir" || return 1
    cut_rows "$dir" "$lock_end" || { echo "no rows in the lock window" > "$dir/failed"; return 1; }
    current=$("$MEAS" mean "$dir/lock.dat" "i(vcontrol)" --snap --from "$(calc "($CLOCK_AT + $WARM * $PERIOD) * 1e-12")" \
        --to "$(calc "($CLOCK_AT + ($WARM + $CYCLES) * $PERIOD) * 1e-12")" | awk '$1 == "mean" { printf "%.5f", $3 * 1e6 }')
    [ -n "$current" ] || { echo "no pump current" > "$dir/failed"; return 1; }
    if span=$(far_span "$dir" lock.dat "$CYCLES"); then
        error=$(awk '$1 == "phase_err_mean_ps" { print $3 }' "$dir/far.meas")
    else
        span=lost; error=lost
    fi
    echo "$current $span $error"
}

# Bring one seed to the vctrl where the pump's mean current is the target
# Secant steps on the latest slope run until two runs bracket the target, then the Illinois form
# of regula falsi takes over. The residual is turned into static error through the current's
# slope against the span, taken from the last two runs that measured a span. A run whose phases
# lose their cycles counts as too slow. With HANDOVER set, a run within that many ps ends the
# search and hands on the next point. Prints "vctrl current_ua error_res_ps span_ps error_ps
# slope_ua_per_v ps_per_ua folder" and returns 1 when a run fails or the runs are used up.
lock_point() {
    local seed=$1 band=$2 vctrl=$3 slope=$4 per_ua=$5 base=$6 deck=$7 target=$8 starts=${9:-}
    local run dir result current span error residual next offset
    local up_v="" up_i="" down_v="" down_i="" last_side="" last_v="" last_i="" last_span=""
    for (( run = 1; run <= MAX_RUNS; run++ )); do
        dir=$base/run$run
        result=$(lock_run "$dir" "$seed" "$band" "$vctrl" "$deck" "$starts") ||
            { echo "seed $seed: $(cat "$dir/failed" 2> /dev/null) in $dir" >&2; return 1; }
        read -r current span error <<< "$result"
        offset=$(calc "$current - $target")

        # Update the slopes from the last run
        # Runs closer than 1 mV or 0.25 ps of span keep the slopes, since the pump current's own
        # scatter of a few nA would swamp them. At ff the starting 3.3 ps/uA is twice the real
        # figure, and two runs 0.45 ps apart must correct it.
        if [ -n "$last_v" ] && awk -v a="$last_v" -v b="$vctrl" 'BEGIN { exit !((a - b) ^ 2 >= 1e-6) }'; then
            slope=$(awk -v a="$last_v" -v ia="$last_i" -v b="$vctrl" -v ib="$offset" -v g="$slope" \
                'BEGIN { m = (ib - ia) / (b - a); printf "%.4f", (m < 0) ? m : g }')
            if [ "$span" != lost ] && [ -n "$last_span" ] && [ "$last_span" != lost ] &&
                awk -v a="$last_span" -v b="$span" 'BEGIN { exit !((a - b) ^ 2 >= 0.0625) }'; then
                per_ua=$(awk -v sa="$last_span" -v sb="$span" -v ia="$last_i" -v ib="$offset" -v g="$per_ua" \
                    'BEGIN { m = (ib != ia) ? (sb - sa) / (ib - ia) : 0; printf "%.5f", (m > 0) ? m : g }')
            fi
        fi
        residual=$(calc "$offset * $per_ua")
        echo "seed $seed $deck run $run: vctrl $vctrl V, pump $current uA, span $span ps, far-tap error $error ps," \
            "residual $residual ps, $(analysis_time "$dir") s" >&2

        # Stop at the target current
        if [ "$span" != lost ] && awk -v r="$residual" -v t=$TOLERANCE 'BEGIN { exit !(r * r < t * t) }'; then
            echo "$vctrl $current $residual $span $error $slope $per_ua $dir"
            return 0
        fi

        # Keep the bracket; UP current means the line is too slow
        if awk -v i="$offset" 'BEGIN { exit !(i > 0) }'; then
            up_v=$vctrl; up_i=$offset
            [ "$last_side" = up ] && [ -n "$down_i" ] && down_i=$(calc "$down_i / 2")
            last_side=up
        else
            down_v=$vctrl; down_i=$offset
            [ "$last_side" = down ] && [ -n "$up_i" ] && up_i=$(calc "$up_i / 2")
            last_side=down
        fi
        last_v=$vctrl; last_i=$offset; last_span=$span

        # Choose the next vctrl inside the bracket, or a secant step kept inside the search range
        if [ -n "$up_v" ] && [ -n "$down_v" ]; then
            next=$(awk -v a="$up_v" -v ia="$up_i" -v b="$down_v" -v ib="$down_i" 'BEGIN { printf "%.6f", b - ib * (a - b) / (ia - ib) }')
        else
            next=$(awk -v v="$vctrl" -v i="$offset" -v g="$slope" -v lost=$([ "$span" = lost ] && echo 1 || echo 0) \
                -v low=$SEARCH_LOW -v high=$SEARCH_HIGH -v step=$LOST_STEP 'BEGIN {
                    n = lost ? v + step : v - i / g
                    if (n > high) n = high
                    if (n < low) n = low
                    printf "%.6f", n }')
            if [ "$next" = "$vctrl" ]; then
                echo "seed $seed cannot reach the target current between $SEARCH_LOW and $SEARCH_HIGH V (pump $current uA at vctrl $vctrl V)" >&2
                return 1
            fi
        fi

        # Hand the search over to the next lane set at the next point
        if [ -n "$HANDOVER" ] && [ "$span" != lost ] &&
            awk -v r="$residual" -v t="$HANDOVER" 'BEGIN { exit !(r * r < t * t) }'; then
            echo "seed $seed $deck search hands over within $HANDOVER ps: next point $next V" >&2
            echo "$next $current $residual $span $error $slope $per_ua $dir"
            return 0
        fi
        vctrl=$next
    done
    echo "seed $seed did not reach the target current in $MAX_RUNS runs" >&2
    return 1
}

# Code starts of the four lanes, from the tap edges of a lock run
# Each lane's codes change a quarter period before its first code's phase reaches the lane's
# tap, after the lock window, so the lock's own figures see every lane at code 0.
code_starts() {
    local dir=$1 lane first earliest starts=""
    earliest=$(calc "$CLOCK_AT + ($WARM + $CYCLES + $TAIL) * $PERIOD")
    for lane in 0 1 2 3; do
        first=$("$MEAS" edges "$dir/lock.dat" "v(tap$((2 * lane)))" --vdd "$VDD" | awk 'NR == 2 { print $1 * 1e12 }')
        [ -n "$first" ] || { echo "no edge of tap$((2 * lane)) in $dir/lock.dat" >&2; return 1; }
        starts+=" $(awk -v e="$first" -v p="$PERIOD" -v t="$earliest" \
            'BEGIN { s = e - 0.25 * p; while (s < t) s += p; printf "%.3f", s }')"
    done
    echo "${starts# }"
}

# Stop time in ps of a run that steps every lane through its codes
steps_stop() {
    local start stop=0
    for start in $1; do
        stop=$(awk -v a="$stop" -v s="$start" -v h="$(calc "$HOLD_PERIODS * $PERIOD")" -v n=$CODES \
            'BEGIN { b = s + n * h + 2; printf "%.3f", (b > a) ? b : a }')
    done
    echo "$stop"
}

# --- band and nominal lock ---

# Choose the band as the calibration does
# The calibration keeps the slowest band whose span at the hold level (0.56 vdd in the bias) is
# still short of the period, or band 0 when none is, and a band whose phases lose their cycles
# is too slow. The band runs use the band deck. Sets BAND and START, the vctrl at which a lock
# search begins.
band_search() {
    local hold bit trial span slower
    local -A spans
    BAND=0
    hold=$(calc "0.56 * $VDD")
    for bit in 3 2 1 0; do
        trial=$((BAND | (1 << bit)))
        span=$(band_run "$trial" "$hold") || fail "band $trial: $(cat "$RUN/band$trial/failed") (see $RUN/band$trial/run.log)"
        spans[$trial]=$span
        say "band $trial: far-tap span $span ps at the hold level, $hold V"
        [ "$span" != lost ] && awk -v s="$span" -v p="$PERIOD" 'BEGIN { exit !(s < p) }' && BAND=$trial
    done
    if [ -z "${spans[$BAND]:-}" ]; then
        span=$(band_run "$BAND" "$hold") || fail "band $BAND: $(cat "$RUN/band$BAND/failed") (see $RUN/band$BAND/run.log)"
        spans[$BAND]=$span
        say "band $BAND: far-tap span $span ps at the hold level, $hold V"
    fi

    # Log how close the decision came to the period
    slower=$((BAND + 1))
    if [ "${spans[$BAND]}" = lost ]; then
        say "band $BAND chosen, its phases losing their cycles at the hold level"
    elif awk -v s="${spans[$BAND]}" -v p="$PERIOD" 'BEGIN { exit !(s < p) }'; then
        say "band $BAND chosen, its span $(calc "$PERIOD - ${spans[$BAND]}") ps short of the period"
    else
        say "band $BAND chosen, since no band is short of the period (its span is $(calc "${spans[$BAND]} - $PERIOD") ps over)"
    fi
    if [ -n "${spans[$slower]:-}" ] && [ "${spans[$slower]}" != lost ]; then
        say "band $slower: span $(calc "${spans[$slower]} - $PERIOD") ps over the period"
    fi

    # Estimate the lock point from the span
    START=$hold
    if [ "${spans[$BAND]}" != lost ]; then
        START=$(awk -v v="$hold" -v s="${spans[$BAND]}" -v p="$PERIOD" -v g=$START_SPAN_SLOPE -v low=$SEARCH_LOW \
            -v high=$SEARCH_HIGH 'BEGIN { n = v + (p - s) / g; if (n < low) n = low; if (n > high) n = high; printf "%.6f", n }')
    fi
}

# Lock the circuit without offsets
# The search starts from the band search's estimate with the interpolators' input stages alone,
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

# Each seed is searched with the light lane set from the band search's estimate, aiming at zero
# pump current, and then checked, or searched further, with the interpolators in place and their
# draws. The offset between the sets is taken as zero, since the full set's runs close the search.
seed_lock() {
    local seed=$1 result vctrl slope per_ua
    result=$(lock_point "$seed" "$BAND" "$START" $START_SLOPE $START_PER_UA "$RUN/seed$seed/light" light 0) || return 1
    read -r vctrl _ _ _ _ slope per_ua _ <<< "$result"
    lock_point "$seed" "$BAND" "$vctrl" "$slope" "$per_ua" "$RUN/seed$seed/full" full 0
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
    say "every seed searches in band $BAND from vctrl $START V with the light lane set, aiming at zero pump current"

    # Lock every seed from the band search's estimate
    for seed in $(seq 1 "$SEEDS"); do
        while (( $(jobs -rp | wc -l) >= JOBS )); do wait -n; done
        ( seed_lock "$seed" > "$RUN/seed$seed.lock" 2> "$RUN/seed$seed.log" ) &
    done
    wait

    # Spacings at every tap of every seed
    local vctrl current residual span error dir tap worst_all=0 worst_seed worst_tap worst_seed_err
    say "seed  vctrl_v   pump_ua   residual_ps  far_error_ps  worst_ps  tap"
    for seed in $(seq 1 "$SEEDS"); do
        cat "$RUN/seed$seed.log" >> "$LOG"
        [ -s "$RUN/seed$seed.lock" ] || fail "seed $seed did not lock (see $RUN/seed$seed.log)"
        read -r vctrl current residual span error _ _ dir < "$RUN/seed$seed.lock"
        worst_seed_err=0; worst_tap=""
        for tap in tap ta tb tc; do
            "$MEAS" spacing "$dir/lock.dat" --phases "$(tap_phases $tap)" --period "$PERIOD" --cycles "$CYCLES" \
                --vdd "$VDD" --input "v(ckin_p)" > "$dir/spacing_$tap.meas" || fail "meas spacing failed on seed $seed, tap $tap"
            read -r worst_tap_err < <(awk '$1 == "worst_spacing_err_ps" { print $3 }' "$dir/spacing_$tap.meas")
            if awk -v a="$worst_tap_err" -v b="$worst_seed_err" 'BEGIN { exit !(a > b) }'; then
                worst_seed_err=$worst_tap_err; worst_tap=$tap
            fi
        done
        say "$(printf '%4d  %.5f  %8.4f  %11.4f  %12.4f  %8.4f  %s' "$seed" "$vctrl" "$current" "$residual" "$error" "$worst_seed_err" "$worst_tap")"
        if awk -v a="$worst_seed_err" -v b="$worst_all" 'BEGIN { exit !(a > b) }'; then
            worst_all=$worst_seed_err; worst_seed=$seed
        fi
    done
    say "worst spacing error $worst_all ps, seed ${worst_seed:-none}"
    echo "spacing_err_ps = $worst_all"
    echo "seeds = $SEEDS"
}

say "$mode bench at $SIGNOFF_CORNER, $SIGNOFF_TEMP C, vdd $VDD V, wscale $WSCALE, $FREQ_GHZ GHz, in $RUN"
"$mode"

# Report the CPU time of every simulation and measurement of the bench
times > "$RUN/times"
say "CPU time of the bench's simulations: $(awk 'NR == 2 { print $1, "user,", $2, "system" }' "$RUN/times")"
