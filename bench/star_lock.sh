# Star benches' lock search

# Check what the bench that sources this has set
for name in mode ROOT MEAS SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_WSCALE; do
    if [ -z "${!name:-}" ]; then
        echo "star_lock.sh: $name is not set; source this file from a bench run through signoff" >&2
        exit 2
    fi
done

VDD=$SIGNOFF_VDD
WSCALE=$SIGNOFF_WSCALE
RUN=$SIGNOFF_DIR
LOG=$RUN/$mode.log
FREQ_GHZ=4.8
PERIOD=$(awk -v f=$FREQ_GHZ 'BEGIN { printf "%.3f", 1000 / f }')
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

# Offset code of the detector's trims, sign and magnitude as the logic drives them: a positive
# code delays fb, a negative one ref
TRIM_CODE=0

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
        echo ".param trim_ref_code=$(( TRIM_CODE < 0 ? -TRIM_CODE : 0 )) trim_fb_code=$(( TRIM_CODE > 0 ? TRIM_CODE : 0 ))"
        echo ".param code_start0=${start[0]}p code_start1=${start[1]}p code_start2=${start[2]}p code_start3=${start[3]}p"
        echo ".param rail_flip=0"
        echo ".option rshunt=$SHUNT"
    } > "$dir/star.inc"
    [ -z "$set" ] || echo ".include $set" > "$dir/lanes.inc"
}

# Run the deck in its folder and check that it reached its end
# A transient whose time step collapses runs again with a shorter largest step. A shorter step,
# once needed, stays for the runs that start later. An operating point that fails runs once
# more with the shunts at 10 Mohm, and the log names each run that needed it. At ff the retry
# moved the nominal pump current by 0.26 uA, about 0.4 ps of static error. The deck's start levels
# (review R31) let every run of the ff mismatch bench converge at 100 Mohm before the rail
# comparators came in; with them, seed 13 of the 20-seed run at ff failed its operating point at
# 100 Mohm from 0.4518 V up in its search at code 40 (doc/notes/mismatch.md).
#
# A fallback changes the circuit a little, so a search must not compare a run on one fallback with
# a run on another: at ff seed 13 alternated between two levels 1 uV apart whose currents differed
# by 0.29 uA. The fallback that a lock run needed is kept in its search's folder (the run folder's
# parent), every later run of that search starts on it, and lock_point starts its bracket again.
# The band runs, which no search brackets, fall back run by run as before.
run_deck() {
    local dir=$1 deck=${2:-star} kept=""
    [ "$deck" != star ] || kept=$(cat "$(dirname "$dir")/fallback" 2> /dev/null || true)
    case $kept in
        flip) sed -i "s|^\.param rail_flip=.*|.param rail_flip=1|" "$dir/star.inc" ;;
        shunt) sed -i "s|^\.option rshunt=.*|.option rshunt=$SHUNT_RETRY|" "$dir/star.inc" ;;
        "") ;;
        *) echo "the search's fallback file holds '$kept'" > "$dir/failed"; return 1 ;;
    esac
    if ! run_steps "$dir" "$deck" && [ -z "$kept" ] && grep -qi "operating point could not" "$dir/run.log" &&
        grep -q "core_ports" "$ROOT/bench/$deck.sp"; then
        echo "$mode: the operating point failed in $dir, running again with the rail flag nearest vctrl started on its other side" >&2
        echo "rail flag started on its other side: $dir" >> "$LOG"
        sed -i "s|^\.param rail_flip=.*|.param rail_flip=1|" "$dir/star.inc"
        run_steps "$dir" "$deck" && { [ "$deck" != star ] || echo flip > "$(dirname "$dir")/fallback"; return 0; }
    fi
    if [ -f "$dir/failed" ] && [ "$kept" != shunt ] && grep -qi "operating point could not" "$dir/run.log"; then
        echo "$mode: the operating point failed in $dir at $SHUNT ohm of shunt, running again at $SHUNT_RETRY ohm" >&2
        echo "operating point at $SHUNT_RETRY ohm of shunt: $dir" >> "$LOG"
        sed -i "s|^\.option rshunt=.*|.option rshunt=$SHUNT_RETRY|; s|^\.param rail_flip=.*|.param rail_flip=0|" "$dir/star.inc"
        run_steps "$dir" "$deck" || return 1
        [ "$deck" != star ] || echo shunt > "$(dirname "$dir")/fallback"
        return 0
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
    local kept="" now
    for (( run = 1; run <= MAX_RUNS; run++ )); do
        dir=$base/run$run
        result=$(lock_run "$dir" "$seed" "$band" "$vctrl" "$deck" "$starts") ||
            { echo "seed $seed: $(cat "$dir/failed" 2> /dev/null) in $dir" >&2; return 1; }
        read -r current span error <<< "$result"
        offset=$(calc "$current - $target")

        # A run that needed a new fallback starts the bracket again, on that fallback
        now=$(cat "$base/fallback" 2> /dev/null || true)
        if [ "$now" != "$kept" ]; then
            kept=$now
            if (( run > 1 )); then
                echo "seed $seed $deck run $run needed the operating point's fallback ($kept), which the rest of the search keeps; its bracket starts again" >&2
                up_v=""; up_i=""; down_v=""; down_i=""; last_side=""; last_v=""; last_i=""; last_span=""
            fi
        fi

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

# --- band ---

# Estimate a band's lock point from its far-tap span at the hold level
# A band whose phases lose their cycles starts at the hold level.
band_start() {
    local span=$1 hold
    hold=$(calc "0.56 * $VDD")
    if [ "$span" = lost ]; then
        echo "$hold"
        return
    fi
    awk -v v="$hold" -v s="$span" -v p="$PERIOD" -v g=$START_SPAN_SLOPE -v low=$SEARCH_LOW \
        -v high=$SEARCH_HIGH 'BEGIN { n = v + (p - s) / g; if (n < low) n = low; if (n > high) n = high; printf "%.6f", n }'
}

# Choose the band as the calibration does
# The calibration keeps the slowest band whose span at the hold level (0.56 vdd in the bias) is
# still short of the period, or band 0 when none is, and a band whose phases lose their cycles
# is too slow. The band runs use the band deck. Sets BAND and START, the vctrl at which a lock
# search begins, and keeps every span measured in BAND_SPANS.
declare -A BAND_SPANS
band_search() {
    local hold bit trial span slower
    BAND_SPANS=()
    BAND=0
    hold=$(calc "0.56 * $VDD")
    for bit in 3 2 1 0; do
        trial=$((BAND | (1 << bit)))
        span=$(band_run "$trial" "$hold") || fail "band $trial: $(cat "$RUN/band$trial/failed") (see $RUN/band$trial/run.log)"
        BAND_SPANS[$trial]=$span
        say "band $trial: far-tap span $span ps at the hold level, $hold V"
        [ "$span" != lost ] && awk -v s="$span" -v p="$PERIOD" 'BEGIN { exit !(s < p) }' && BAND=$trial
    done
    if [ -z "${BAND_SPANS[$BAND]:-}" ]; then
        span=$(band_run "$BAND" "$hold") || fail "band $BAND: $(cat "$RUN/band$BAND/failed") (see $RUN/band$BAND/run.log)"
        BAND_SPANS[$BAND]=$span
        say "band $BAND: far-tap span $span ps at the hold level, $hold V"
    fi

    # Log how close the decision came to the period
    slower=$((BAND + 1))
    if [ "${BAND_SPANS[$BAND]}" = lost ]; then
        say "band $BAND chosen, its phases losing their cycles at the hold level"
    elif awk -v s="${BAND_SPANS[$BAND]}" -v p="$PERIOD" 'BEGIN { exit !(s < p) }'; then
        say "band $BAND chosen, its span $(calc "$PERIOD - ${BAND_SPANS[$BAND]}") ps short of the period"
    else
        say "band $BAND chosen, since no band is short of the period (its span is $(calc "${BAND_SPANS[$BAND]} - $PERIOD") ps over)"
    fi
    if [ -n "${BAND_SPANS[$slower]:-}" ] && [ "${BAND_SPANS[$slower]}" != lost ]; then
        say "band $slower: span $(calc "${BAND_SPANS[$slower]} - $PERIOD") ps over the period"
    fi

    # Estimate the lock point from the span
    START=$(band_start "${BAND_SPANS[$BAND]}")
}
