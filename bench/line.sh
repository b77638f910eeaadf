#!/bin/bash
# Line bench
set -uo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
ROOT=${ROOT:-$(cd "$here/.." && pwd)}

# Take the corner set-up from signoff
if [ -z "${SIGNOFF_HEADER:-}" ] || [ -z "${SIGNOFF_NETLIST:-}" ] || [ -z "${SIGNOFF_DIR:-}" ]; then
    echo "line: run it through signoff: signoff sim signoff/jesspinedll.toml line --corner tt (or make line CORNER=tt)" >&2
    exit 2
fi

fail() { echo "line: $*" >&2; exit 1; }

# Check the tools and inputs
command -v ngspice > /dev/null || fail "ngspice is not on the path"
MEAS=${MEAS:-$ROOT/build/bin/meas}
[ -x "$MEAS" ] || fail "the measurement tool $MEAS is missing (make -C meas)"
for f in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$ROOT/spice/dll_line.sp" "$ROOT/bench/line.sp" "$ROOT/bench/table_loads.sp"; do
    [ -f "$f" ] || fail "$f is missing"
done
VDD=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
LOG=$SIGNOFF_DIR/line.log
: > "$LOG"
note() { echo "$*" | tee -a "$LOG" >&2; }

# Use the sampler's monitor load where it exists, else a monitor inverter with 0.3 fF
if grep -qi '^\.subckt  *dll_load ' "$SIGNOFF_NETLIST"; then
    MONITOR="xload in vdd vss dll_load"
else
    MONITOR="Nmonitor_up out in vdd vdd pmos_rvt l=20n nfin=2
Nmonitor_down out in vss vss nmos_rvt l=20n nfin=2
cmonitor out vss 0.3f"
fi

# Control window, fast end first
VCTRL=(0.45 0.25)
SETTLE=500      # ps for the bias after a 0.1 V step of vctrl
EDGE=22         # ps input edges
LATENCY=120     # ps from the input to the ph0 tap, besides one stage

# The operating point by source stepping alone takes a fifth of the Newton iterations of
# ngspice's default, to the same solution (doc/notes/loop-tables.md); run_deck falls back to the
# default where it fails, as the table decks do.
OP_OPTION=".option gminsteps=0 noopiter"

# Write one band's deck, with the input period of each point near the predicted lock period
# Takes the band, the margin on the prediction, the time-step divisor and the predicted
# ph0-to-ph8 delay in ps at each point.
write_deck() {
    local band=$1 margin=$2 split=$3 deck=$SIGNOFF_DIR/line_band$1.sp
    shift 3
    awk -v p1="$1" -v p2="$2" -v margin="$margin" -v settle=$SETTLE \
        -v edge=$EDGE -v latency=$LATENCY -v vdd="$VDD" -v split_step="$split" \
        -v v1=${VCTRL[0]} -v v2=${VCTRL[1]} '
    function wait(p) { return latency + p / 8 + margin * p }
    function rise(t, period) { n++; start[n] = int(t + 0.5); width[n] = int(period / 2 + 0.5) }
    BEGIN {
        split(p1 " " p2, p, " ")
        for (k = 1; k <= 2; k++) period[k] = int(1.15 * p[k] + 0.5)

        # Point 1 starts from the operating point, five warm-up edges then the measured one
        # The first one or two pulses can be lost in the line, and the delay measurement skips
        # the first three cycles that reach tap8, so three warm-up edges are not enough.
        for (i = 0; i < 5; i++) rise(20 + i * period[1], period[1])
        measured[1] = 20 + 5 * period[1]
        rise(measured[1], period[1])
        step[1] = int(measured[1] + wait(p[1]) + 0.5)

        # Slow end, warm-up edges during the settling, then the measured edge
        measured[2] = step[1] + settle
        first = measured[2]
        period[2] = int(period[2] + 0.5)
        while (first - period[2] >= measured[1] + period[1]) first -= period[2]
        for (t = first; t <= measured[2] + 1; t += period[2]) rise(t, period[2])
        step[2] = int(measured[2] + wait(p[2]) + 0.5)
        stop = step[2]

        printf "vsource_p source_p 0 pwl(0 0"
        for (i = 1; i <= n; i++)
            printf " %dp 0 %dp %s %dp %s %dp 0", start[i], start[i] + edge, vdd, \
                start[i] + width[i], vdd, start[i] + width[i] + edge
        printf ")\n"
        printf "vsource_n source_n 0 pwl(0 %s", vdd
        for (i = 1; i <= n; i++)
            printf " %dp %s %dp 0 %dp 0 %dp %s", start[i], vdd, start[i] + edge, \
                start[i] + width[i], start[i] + width[i] + edge, vdd
        printf ")\n"
        printf "vcontrol vctrl 0 pwl(0 %s %dp %s %dp %s)\n", v1, step[1], v1, step[1] + 10, v2
        for (k = 1; k <= 2; k++)
            printf "* point %d %.1f %.1f %.1f %.1f\n", k, measured[k], period[k], step[k], p[k]
        printf "* stop %.1f\n", stop
        step_max = period[1] / 50
        if (step_max < 2.5) step_max = 2.5
        if (step_max > 4) step_max = 4
        printf "* step %.1f\n", step_max / split_step
    }' > "$deck.stimulus"
    local stop step
    stop=$(awk '/^\* stop/ {print $3}' "$deck.stimulus")
    step=$(awk '/^\* step/ {print $3}' "$deck.stimulus")

    {
        echo "* line bench, band $band"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $ROOT/spice/dll_line.sp"
        echo ".include $ROOT/bench/line.sp"
        echo ".include $ROOT/bench/table_loads.sp"
        echo ""
        echo "* monitor load"
        echo ".subckt line_monitor in vdd vss"
        echo "$MONITOR"
        echo ".ends line_monitor"
        echo ""
        echo "* band bits"
        for bit in 0 1 2 3; do
            if (( (band >> bit) & 1 )); then echo "vtie$bit b$bit vdd 0"; else echo "vtie$bit b$bit vss 0"; fi
        done
        echo ""
        echo "* stimulus"
        cat "$deck.stimulus"
        echo ""
        # A 10 Gohm shunt on every node keeps the operating point from ending in NaN at the
        # cold corners. It leaks at most 70 pA a node, far below anything the line measures.
        echo ".option method=trap rshunt=1e9"
        echo "$OP_OPTION"
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "tran 1p ${stop}p 0 ${step}p"
        echo "wrdata line_band$band.txt v(ck_p) v(tap0) v(tap8) v(ph0_p) v(ph1_p) v(ph2_p) v(ph3_p) v(ph4_p) v(ph5_p) v(ph6_p) v(ph7_p) v(ph8_p)"
        echo "quit"
        echo ".endc"
        echo ".end"
    } > "$deck"
}

# Run one band's deck and check that the transient reached its end
run_deck() {
    local band=$1 deck=line_band$1.sp stop end status
    local log=$SIGNOFF_DIR/line_band$band.log data=$SIGNOFF_DIR/line_band$band.txt
    stop=$(awk '/^\* stop/ {print $3}' "$SIGNOFF_DIR/$deck.stimulus")
    rm -f "$data"
    status=0
    (cd "$SIGNOFF_DIR" && ngspice -b "$deck" > "$log" 2>&1) || status=$?
    if grep -qi "source stepping failed" "$log"; then
        note "band $band: source stepping found no operating point, running again with gmin stepping"
        grep -qxF "$OP_OPTION" "$SIGNOFF_DIR/$deck" || { echo "line: no operating-point option in $deck" >&2; return 1; }
        sed -i "s/^${OP_OPTION}\$/* operating point by ngspice's default/" "$SIGNOFF_DIR/$deck"
        rm -f "$data"
        status=0
        (cd "$SIGNOFF_DIR" && ngspice -b "$deck" > "$log" 2>&1) || status=$?
    fi
    if (( status )); then
        echo "line: ngspice failed on band $band (see $log)" >&2; return 1
    fi
    if grep -qi 'timestep too small\|aborted' "$log"; then
        echo "line: the transient of band $band aborted (see $log)" >&2; return 1
    fi
    [ -s "$data" ] || { echo "line: band $band wrote no data" >&2; return 1; }
    end=$(tail -n 1 "$data" | awk '{printf "%.1f", $1 * 1e12}')
    if ! awk -v e="$end" -v s="$stop" 'BEGIN { exit !(e >= s - 1) }'; then
        echo "line: the transient of band $band ended at $end ps, before its stop at $stop ps" >&2; return 1
    fi
}

# Delay of one pair in a point's window, from the ph0 edge of the measured input cycle
single_delay() {
    local band=$1 point=$2 data=$3 from=$4 to=$5 target=$6 out delay count
    shift 6
    out=$("$MEAS" delay "$data" 'v(ph0_p)' "$target" --input 'v(ck_p)' "$@" --vdd "$VDD" --from "$from" --to "$to") || return 1
    delay=$(awk '$1 == "delay_ps" {print $3}' <<< "$out")
    count=$(awk '$1 == "delay_count" {print $3}' <<< "$out")
    if [ -z "$delay" ] || [ "$count" != 1 ]; then
        echo "line: band $band point $point gave no single delay to $target: $(tr '\n' ' ' <<< "$out")" >&2; return 1
    fi
    echo "$delay"
}

# Measure the ph0-to-ph8 delay of one point at the taps
# tap8 is chained to its own input cycle through every phase of the line, since the line can be
# longer than the input period when a band is slower than predicted, and the ph0 tap's latency
# is taken off.
LINE_PHASES="v(ph1_p),v(ph2_p),v(ph3_p),v(ph4_p),v(ph5_p),v(ph6_p),v(ph7_p),v(ph8_p)"
measure_point() {
    local band=$1 point=$2 data=$SIGNOFF_DIR/line_band$1.txt
    local measured period step from to delay total latency edge
    read -r _ _ _ measured period step _ < <(grep "^\* point $point " "$SIGNOFF_DIR/line_band$band.sp.stimulus")
    from=$(awk -v t="$measured" 'BEGIN {printf "%.4e", t * 1e-12}')
    to=$(awk -v t="$measured" -v p="$period" 'BEGIN {printf "%.4e", (t + p) * 1e-12}')
    total=$(single_delay "$band" "$point" "$data" "$from" "$to" 'v(tap8)' --via "$LINE_PHASES") || return 1
    latency=$(single_delay "$band" "$point" "$data" "$from" "$to" 'v(tap0)') || return 1
    delay=$(awk -v a="$total" -v b="$latency" 'BEGIN { printf "%.4f", a - b }')
    edge=$("$MEAS" edges "$data" 'v(tap0)' --vdd "$VDD" --from "$from" --to "$to" | head -n 1)
    [ -n "$edge" ] || { echo "line: band $band point $point has no ph0 edge" >&2; return 1; }
    awk -v d="$delay" -v e="$edge" -v s="$step" -v b="$band" -v k="$point" 'BEGIN {
        if (e * 1e12 + d > s - 5) {
            printf "line: band %d point %d: ph8 came at %.1f ps, after the step at %.1f ps\n", b, k, e * 1e12 + d, s > "/dev/stderr"
            exit 1
        }
        printf "%.3f\n", d
    }'
}

note "line bench at ${SIGNOFF_CORNER:-?}, ${SIGNOFF_TEMP:-?} C, vdd $VDD, wscale ${SIGNOFF_WSCALE:-?}"
note "band  ph0-to-ph8 delay in ps at vctrl ${VCTRL[*]}  mean gain in ps/V"
declare -A delay
divisors=(1 1.3333 2 2.6667 4)
step_level=0
for band in $(seq 0 15); do
    # Predict the delays from the bands before
    # A new bit doubles the increment of the bit below it, and other bands add up
    # from their bits, each a few percent short, so both predictions carry a factor.
    predicted=()
    high=1; while (( high * 2 <= band )); do high=$((high * 2)); done
    for k in 0 1; do
        if (( band == 0 )); then
            predicted+=("$(awk -v k=$k 'BEGIN {split("170 240", p, " "); print p[k + 1]}')")
        elif (( band == 1 )); then
            predicted+=("$(awk -v z="${delay[0,$k]}" 'BEGIN {print 1.4 * z}')")
        elif (( band == high )); then
            predicted+=("$(awk -v a="${delay[$((high / 2)),$k]}" -v z="${delay[0,$k]}" \
                'BEGIN {print 1.04 * (z + 2 * (a - z))}')")
        else
            predicted+=("$(awk -v a="${delay[$high,$k]}" -v b="${delay[$((band - high)),$k]}" \
                -v z="${delay[0,$k]}" 'BEGIN {print 1.01 * (a + b - z)}')")
        fi
    done
    margin=1.1; (( band == 0 )) && margin=1.7

    # Simulate and measure, again with a longer period and wait if ph8 came late or lost its
    # pairing, or with a finer time step if the transient aborted. A finer step, once needed,
    # stays for later bands.
    level=$step_level; done_band=0
    for attempt in 1 2 3; do
        write_deck "$band" "$margin" "${divisors[$level]}" "${predicted[@]}"
        if run_deck "$band"; then
            done_band=1
            for k in 0 1; do
                if ! delay[$band,$k]=$(measure_point "$band" $((k + 1))); then
                    done_band=0; margin=$(awk -v m="$margin" 'BEGIN {print m + 0.4}')
                    for j in 0 1; do predicted[$j]=$(awk -v p="${predicted[$j]}" 'BEGIN {print 1.25 * p}'); done
                    break
                fi
            done
        else
            level=$((level + 1))
        fi
        (( done_band )) && break
        (( attempt < 3 )) && note "band $band: running again"
    done
    (( done_band )) || fail "band $band failed three times (see $SIGNOFF_DIR/line_band$band.log)"
    step_level=$(( level < 2 ? level : 2 ))

    # Log the range and the mean gain over the window
    awk -v b="$band" -v f="${delay[$band,0]}" -v s="${delay[$band,1]}" -v span="${VCTRL[0]} - ${VCTRL[1]}" 'BEGIN {
        split(span, v, " - ")
        printf "%4d  %8.2f %8.2f  %8.1f\n", b, f, s, (f - s) / (v[1] - v[2])
    }' | tee -a "$LOG" >&2
done

# Figures
figures=$(for band in $(seq 0 15); do echo "$band ${delay[$band,0]} ${delay[$band,1]}"; done | awk '
    { fast[$1] = $2; slow[$1] = $3; n = $1 }
    END {
        low = fast[0]; high = slow[0]; overlap = 1e9
        for (b = 0; b <= n; b++) {
            if (fast[b] < low) low = fast[b]
            if (slow[b] > high) high = slow[b]
            if (b < n) {
                narrow = slow[b] - fast[b]
                if (slow[b + 1] - fast[b + 1] < narrow) narrow = slow[b + 1] - fast[b + 1]
                share = 100 * (slow[b] - fast[b + 1]) / narrow
                if (share < overlap) overlap = share
            }
        }
        printf "f_high_ghz = %.4f\nf_low_ghz = %.4f\noverlap_pct = %.2f\n", 1000 / low, 1000 / high, overlap
    }')
[ "$(grep -c ' = ' <<< "$figures")" = 3 ] || fail "figures are missing"
echo "$figures" | tee -a "$LOG"

# Report the CPU time of every simulation and measurement of the bench
times > "$SIGNOFF_DIR/times"
note "CPU time of the bench's simulations: $(awk 'NR == 2 { print $1, "user,", $2, "system" }' "$SIGNOFF_DIR/times")"
