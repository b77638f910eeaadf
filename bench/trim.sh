#!/bin/bash
# Offset trim bench

set -u

ROOT=$(cd "$(dirname "$0")/.." && pwd)
MEAS=$ROOT/build/bin/meas

# Corner set-up comes from signoff sim
if [ -z "${SIGNOFF_HEADER:-}" ] || [ -z "${SIGNOFF_DIR:-}" ]; then
    echo "trim: run it through signoff: signoff sim signoff/jesspinedll.toml trim --corner tt" >&2
    exit 2
fi
[ $# -eq 0 ] || { echo "trim: takes no arguments; set the corner with signoff sim --corner and --at temp=T" >&2; exit 2; }
command -v ngspice > /dev/null || { echo "trim: ngspice is not on the PATH" >&2; exit 1; }
[ -x "$MEAS" ] || { echo "trim: $MEAS is missing; run make meas" >&2; exit 1; }
for cell in dll_trim dll_arb dll_branch dll_pfd dll_load; do
    grep -qi "^\.subckt  *$cell " "$SIGNOFF_NETLIST" ||
        { echo "trim: $cell is not in $SIGNOFF_NETLIST; list it in the bench's cells" >&2; exit 1; }
done
cd "$SIGNOFF_DIR" || { echo "trim: cannot enter $SIGNOFF_DIR" >&2; exit 1; }
echo "trim: corner $SIGNOFF_CORNER, $SIGNOFF_TEMP C, vdd $SIGNOFF_VDD V, in $SIGNOFF_DIR"

fail() {
    echo "trim: $*" >&2
    exit 1
}

calc() {
    awk "BEGIN { printf \"%.6g\", ($1) }"
}

# Every code is held for two periods after a warm-up of six at code 0, since the first edge after
# a large bit turns on can read up to 0.3 ps late at 2.4 GHz. The time step is a
# four-hundredth of the period, since steps of a few tenths of a ps are read from single edges.
CODES=256
WARM=6
HOLD_PERIODS=2
STEP_DIVISOR=400
STEP_LIMIT_PS=0.4
RANGE_LIMIT_PS=20
FREQUENCIES="4.8 2.4"
JOBS=${JOBS:-2}
[[ $JOBS =~ ^[1-9][0-9]*$ ]] || { echo "trim: JOBS must be a positive count, not '$JOBS'" >&2; exit 2; }

# write and run one deck a frequency, JOBS at once
for freq in $FREQUENCIES; do
    while (( $(jobs -rp | wc -l) >= JOBS )); do wait -n; done
    tag=${freq/./p}
    period=$(calc "1000/$freq")
    mkdir -p "f$tag"
    cat > "f$tag/trim.sp" <<DECK
* trim at $freq GHz
.param period=${period}p hold=$(calc "$HOLD_PERIODS*$period")p codes=$CODES warm=$WARM step=$(calc "$period/$STEP_DIVISOR")p
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/bench/trim.sp

* code schedule on the ref trim, bit k toggling every 2^k slots
Vt0 t0 0 pulse(0 {vdd} {sched+hold} {edge} {edge} {hold-edge} {2*hold})
Vt1 t1 0 pulse(0 {vdd} {sched+2*hold} {edge} {edge} {2*hold-edge} {4*hold})
Vt2 t2 0 pulse(0 {vdd} {sched+4*hold} {edge} {edge} {4*hold-edge} {8*hold})
Vt3 t3 0 pulse(0 {vdd} {sched+8*hold} {edge} {edge} {8*hold-edge} {16*hold})
Vt4 t4 0 pulse(0 {vdd} {sched+16*hold} {edge} {edge} {16*hold-edge} {32*hold})
Vt5 t5 0 pulse(0 {vdd} {sched+32*hold} {edge} {edge} {32*hold-edge} {64*hold})
Vt6 t6 0 pulse(0 {vdd} {sched+64*hold} {edge} {edge} {64*hold-edge} {128*hold})
Vt7 t7 0 pulse(0 {vdd} {sched+128*hold} {edge} {edge} {128*hold-edge} {256*hold})
.end
DECK
    echo "trim: running $freq GHz"
    (cd "f$tag" && ngspice -b trim.sp > trim.log 2>&1; echo $? > trim.rc) &
done
wait

# check the runs
for freq in $FREQUENCIES; do
    tag=${freq/./p}
    log=f$tag/trim.log
    [ "$(cat "f$tag/trim.rc")" = 0 ] || fail "$freq GHz: ngspice exited with $(cat "f$tag/trim.rc") (see $SIGNOFF_DIR/$log)"
    grep -q -i "aborted\|timestep too small" "$log" && fail "$freq GHz: simulation did not finish (see $SIGNOFF_DIR/$log)"
    grep -q "^trim_run = done" "$log" || fail "$freq GHz: the run did not reach its end (see $SIGNOFF_DIR/$log)"
    [ -s "f$tag/trim.dat" ] || fail "$freq GHz: no waveforms in $SIGNOFF_DIR/f$tag/trim.dat"
done
echo "trim: all runs finished"

# Slowest 10 to 90% edge of a node between two times, in ps
edge_time() {
    awk -v name="$2" -v from="$3" -v to="$4" -v vdd="$SIGNOFF_VDD" '
        NR == 1 { for (i = 1; i <= NF; i++) if ($i == name) column = i; if (!column) exit 2; next }
        $1 < from || $1 > to { previous = ""; next }
        {
            v = $column
            if (previous != "") {
                low = 0.1 * vdd; high = 0.9 * vdd
                if (previous < low && v >= low) rise = at(low)
                if (previous < high && v >= high && rise != "") { keep($1 - rise); rise = "" }
                if (previous > high && v <= high) fall = at(high)
                if (previous > low && v <= low && fall != "") { keep($1 - fall); fall = "" }
            }
            previous = v; previous_time = $1
        }
        function at(level) { return previous_time + ($1 - previous_time) * (level - previous) / (v - previous) }
        function keep(width) { edges++; if (width > worst) worst = width }
        END { if (!edges) exit 1; printf "%.2f\n", worst * 1e12 }' "$1"
}

# read the step table and the code 0 delay
steps_max=0
steps_min=1e9
monotonic=1
range_max=0
for freq in $FREQUENCIES; do
    tag=${freq/./p}
    period=$(calc "1000/$freq")
    sched=$(calc "(100+($WARM-0.1)*$period)*1e-12")
    hold=$(calc "$HOLD_PERIODS*$period*1e-12")
    "$MEAS" steps "f$tag/trim.dat" --outputs 'v(ref)' --input 'v(tap0)' --period "$period" --start "$sched" \
        --hold "$hold" --codes $CODES --vdd "$SIGNOFF_VDD" > "f$tag/steps.txt" 2> "f$tag/steps.err" \
        || fail "$freq GHz: meas steps failed: $(cat "f$tag/steps.err")"
    "$MEAS" steps "f$tag/trim.dat" --outputs 'v(ref_mon)' --input 'v(tap0)' --period "$period" --start "$sched" \
        --hold "$hold" --codes $CODES --vdd "$SIGNOFF_VDD" > "f$tag/mon_steps.txt" 2> "f$tag/mon_steps.err" \
        || fail "$freq GHz: meas steps on the monitor failed: $(cat "f$tag/mon_steps.err")"
    "$MEAS" delay "f$tag/trim.dat" 'v(tap0)' 'v(ref)' --vdd "$SIGNOFF_VDD" --from 0 --to "$sched" \
        > "f$tag/delay0.txt" 2> "f$tag/delay0.err" || fail "$freq GHz: meas delay failed: $(cat "f$tag/delay0.err")"
    "$MEAS" delay "f$tag/trim.dat" 'v(tap0)' 'v(ref_mon)' --vdd "$SIGNOFF_VDD" --from 0 --to "$sched" \
        > "f$tag/mon0.txt" 2> "f$tag/mon0.err" || fail "$freq GHz: meas delay on the monitor failed: $(cat "f$tag/mon0.err")"

    # cumulate the steps into the delay table
    delay0=$(awk '$1 == "delay_ps" { print $3 }' "f$tag/delay0.txt")
    [ -n "$delay0" ] || fail "$freq GHz: no code 0 delay in $SIGNOFF_DIR/f$tag/delay0.txt"
    awk -v d="$delay0" 'BEGIN { print 0, d } $1 ~ /^step_[0-9]+_ps$/ { split($1, p, "_"); d += $3; print p[2] + 1, d }' \
        "f$tag/steps.txt" > "f$tag/table.txt"
    [ "$(wc -l < "f$tag/table.txt")" = $CODES ] || fail "$freq GHz: the step table has $(wc -l < "f$tag/table.txt") of $CODES codes"

    step_max=$(awk '$1 == "step_max_ps" { print $3 }' "f$tag/steps.txt")
    step_min=$(awk '$1 == "step_min_ps" { print $3 }' "f$tag/steps.txt")
    mono=$(awk '$1 == "monotonic" { print $3 }' "f$tag/steps.txt")
    [ -n "$step_max" ] && [ -n "$step_min" ] && [ -n "$mono" ] || fail "$freq GHz: figures missing from $SIGNOFF_DIR/f$tag/steps.txt"
    range=$(awk 'END { print $2 }' "f$tag/table.txt")
    range=$(calc "$range-$delay0")
    mon_shift=$(awk '$1 ~ /^step_[0-9]+_ps$/ { s += $3; if ($3 > w || -$3 > w) w = ($3 > 0 ? $3 : -$3) } END { printf "%.4f %.4f", s, w }' "f$tag/mon_steps.txt")
    mon0=$(awk '$1 == "delay_ps" { print $3 }' "f$tag/mon0.txt")
    [ -n "$mon0" ] || fail "$freq GHz: no monitor delay in $SIGNOFF_DIR/f$tag/mon0.txt"

    # edges of the bank's nodes and of out at code 0 and at full code
    last=$(calc "$sched+($CODES-1)*$hold")
    for node in early_b late_b upper_early upper_late ref; do
        signal="v(xtrim_ref.$node)"
        [ "$node" = ref ] && signal="v(ref)"
        edge0=$(edge_time "f$tag/trim.dat" "$signal" "$(calc "$sched-2*$period*1e-12")" "$sched") ||
            fail "$freq GHz: no whole edge of $signal at code 0"
        edge_full=$(edge_time "f$tag/trim.dat" "$signal" "$last" "$(calc "$last+$hold")") ||
            fail "$freq GHz: no whole edge of $signal at code $((CODES - 1))"
        echo "trim: $freq GHz, slowest 10 to 90% edge of $node $edge0 ps at code 0 and $edge_full ps at code $((CODES - 1))"
        echo "trim_edge0_ps_${node}_$tag = $edge0"
        echo "trim_edge_full_ps_${node}_$tag = $edge_full"
    done

    echo "trim_delay0_ps_$tag = $delay0"
    echo "trim_step_max_ps_$tag = $step_max"
    echo "trim_step_min_ps_$tag = $step_min"
    echo "trim_range_ps_$tag = $range"
    echo "trim_monotonic_$tag = $mono"
    echo "trim_mon_delay_ps_$tag = $mon0"
    echo "trim_mon_shift_ps_$tag = ${mon_shift% *}"
    echo "trim_mon_step_worst_ps_$tag = ${mon_shift#* }"
    steps_max=$(calc "$step_max > $steps_max ? $step_max : $steps_max")
    steps_min=$(calc "$step_min < $steps_min ? $step_min : $steps_min")
    [ "$mono" = 1 ] || monotonic=0
    [ "$freq" = 4.8 ] && range_max=$range
done

# table for the loop model, one delay column a frequency
run_id=$(basename "$SIGNOFF_DIR")
{
    echo "# corner $SIGNOFF_CORNER temp $SIGNOFF_TEMP run $run_id"
    echo "# delay from the tap to the detector input, ps, written by bench/trim.sh"
    echo "code delay_4p8_ps delay_2p4_ps"
    paste -d ' ' f4p8/table.txt f2p4/table.txt | awk '$1 != $3 { exit 1 } { print $1, $2, $4 }'
} > trim.tab || fail "the two frequencies' tables do not line up"
echo "trim: table in $SIGNOFF_DIR/trim.tab"

echo "trim_step_max_ps = $steps_max"
echo "trim_step_min_ps = $steps_min"
echo "trim_range_ps = $range_max"
echo "trim_monotonic = $monotonic"
echo "trim_step_ok = $(calc "$steps_max <= $STEP_LIMIT_PS && $monotonic == 1 ? 1 : 0")"
echo "trim: done"
