#!/bin/bash
# Far-tap random-jitter estimate
set -uo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
MEAS=${MEAS:-$ROOT/build/bin/meas}
RJITTER=${RJITTER:-$ROOT/build/bin/rjitter}

# Check the corner set-up and the tools
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CSCALE; do
    [ -n "${!name:-}" ] || { echo "noise: $name is not set; run this through signoff (signoff sim signoff/jesspinedll.toml noise --corner tt)" >&2; exit 2; }
done
for file in "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$ROOT/spice/dll_line.sp" "$ROOT/bench/noise.sp" "$ROOT/bench/noise_kicks.sp" \
    "$ROOT/bench/noise_span.sp" "$ROOT/bench/noise_devices.sp" "$ROOT/bench/noise_blocks.sp" "$ROOT/bench/table_loads.sp"; do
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
# The clock crosses vdd/2 rising at 30 ps and every period after. The kick-free reference is
# taken from input cycles 16 to 18, after the falling edges have settled from the operating
# point, and the first kick falls in cycle 20. Every kick has a free edge on either side, which
# gives its baseline and shows whether it returned. The edges carry a few tens of fs of time-step
# noise, so a kick that never returns is told apart by a lasting step of a quarter ps.
CLOCK_AT=30
SPAN_WARM=4
SPAN_CYCLES=2
REFERENCE_FROM=16
REFERENCE_TO=19
FIRST_KICK=20
CHARGE=0.2             # fC a kick
MIN_WIDTH=4            # ps, narrowest kick
VCTRL_STEP=0.005       # V, for the delay's slope against vctrl
RETURN_TOLERANCE=0.25  # ps, the free edge after a kick against the drift before it
PUMP_PULSE=40          # ps both pump switches are on each cycle at lock, the top of the pump bench's window
MAX_RUNS=9
SEARCH_LOW=0.15
SEARCH_HIGH=0.55
START_SLOPE=-340       # ps/V of far-tap span, at tt in band 1
TOLERANCE=0.3          # ps of span
SPAN_CHAIN="v(tap0),v(tap0),v(tap0),v(tap0),v(ph4_p),v(ph5_p),v(ph6_p),v(ph7_p),v(rep8)"

# Write the include that sets a run's operating point
write_include() {
    local dir=$1 band=$2 vctrl=$3 stop=$4 step_at=${5:-1}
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
        echo ".param step_at=$step_at vctrl_step=$VCTRL_STEP"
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
say "ESTIMATE: ngspice has no periodic noise analysis, so the random jitter comes from each device's .noise at the points of a locked cycle's trajectory and the kick sensitivities"

# Choose the band as the calibration does, at the hold level
BAND=0
HOLD=$(calc "0.56 * $VDD")
declare -A HOLD_SPANS
for bit in 3 2 1 0; do
    trial=$((BAND | (1 << bit)))
    span=$(span_run "$RUN/band$trial" "$trial" "$HOLD") || fail "band $trial run failed"
    HOLD_SPANS[$trial]=$span
    say "band $trial: span $span ps at $HOLD V"
    [ "$span" != lost ] && awk -v s="$span" -v p="$PERIOD" 'BEGIN { exit !(s < p) }' && BAND=$trial
done

# Find the vctrl at which the span is one period, secant steps
# A point at the hold level takes the band search's own run of that band, the same deck.
vctrl=$HOLD; slope=$START_SLOPE; last_v=""; last_s=""; locked=""
for (( run = 1; run <= MAX_RUNS; run++ )); do
    if [ "$vctrl" = "$HOLD" ] && [ -n "${HOLD_SPANS[$BAND]:-}" ]; then
        dir=$RUN/band$BAND; span=${HOLD_SPANS[$BAND]}
        say "lock run $run: band $BAND, vctrl $vctrl V, span $span ps, from the band search's run"
    else
        dir=$RUN/lock$run
        span=$(span_run "$dir" "$BAND" "$vctrl") || fail "lock run $run failed"
        say "lock run $run: band $BAND, vctrl $vctrl V, span $span ps"
    fi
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

TRACE=$dir/span.dat

# Kicked nodes: node group kicks-an-edge edges flat-kicks span twin-kick timing-node
# The twin, on the first kick of mid_p's rising edge, is repeated at three times the charge, so
# that its shift stands well clear of the edges' time-step noise at every corner. rep8 is no
# place for it, because its own kicks are already short of linear at ss.
# The p side of stage 4's first half, the receiver and the ph8 chain are kicked. The tuning nodes
# never cross mid-supply, so the output's edges place their kicks. The single-ended driver and
# branch are kicked on the edge that carries ph8's rising edge to the tap.
PLAN=$RUN/plan
mkdir -p "$PLAN"
STAGE=xline.xstage4
cat > "$PLAN/nodes.txt" << END
$STAGE.mid_p stage 3 both 2 2 3x3 -
$STAGE.xfirst.tune_n_p stage 2 both 0 2 - $STAGE.mid_p
$STAGE.xfirst.tune_p_p stage 2 both 0 2 - $STAGE.mid_p
xrx.mid_n receiver 2 both 0 2 - -
ck_p receiver 2 both 0 2 - -
xdrv8.sense_b driver 2 fall 0 2 - -
xdrv8.first driver 2 rise 0 2 - -
xdrv8.second driver 2 fall 0 2 - -
sp8 driver 2 rise 0 2 - -
xbr8r.restore branch 2 fall 0 2 - -
rep8 branch 2 rise 0 2 - -
vbn bias 0 none 2 3 - -
vbp bias 0 none 2 3 - -
END

# Noisy devices: name group model l_nm fins drain gate source bulk copies mirrored inject_drain inject_source
# Stage 4's first half stands for the 18 halves up to ph8, its n side for the p side half a period
# later. The band switch that is on is taken as if its plate were the output, which bounds it.
switch=""
for bit in 3 2 1 0; do
    (( (BAND >> bit) & 1 )) && { switch=$bit; break; }
done
fins=(3 6 12 24)
{
    echo "stage_up stage pmos_slvt 20 6 $STAGE.mid_p ph3_n vdd vdd 18 yes $STAGE.mid_p -"
    echo "stage_down stage nmos_slvt 20 6 $STAGE.mid_p ph3_n 0 0 18 yes $STAGE.mid_p -"
    echo "stage_keep_up stage pmos_rvt 20 1 $STAGE.mid_p $STAGE.mid_n vdd vdd 18 yes $STAGE.mid_p -"
    echo "stage_keep_down stage nmos_rvt 20 1 $STAGE.mid_p $STAGE.mid_n 0 0 18 yes $STAGE.mid_p -"
    echo "stage_tune_n stage nmos_slvt 20 8 $STAGE.mid_p vbn $STAGE.xfirst.tune_n_p 0 18 yes $STAGE.mid_p $STAGE.xfirst.tune_n_p"
    echo "stage_tune_p stage pmos_slvt 20 8 $STAGE.mid_p vbp $STAGE.xfirst.tune_p_p vdd 18 yes $STAGE.mid_p $STAGE.xfirst.tune_p_p"
    [ -n "$switch" ] && echo "stage_switch stage nmos_rvt 20 ${fins[$switch]} $STAGE.xfirst.plate${switch}_p b$switch 0 0 18 yes $STAGE.mid_p -"
    echo "rx_in_up receiver pmos_lvt 20 4 xrx.mid_n ckin_p vdd vdd 1 yes xrx.mid_n -"
    echo "rx_in_down receiver nmos_lvt 20 4 xrx.mid_n ckin_p 0 0 1 yes xrx.mid_n -"
    echo "rx_align_up receiver pmos_rvt 20 1 xrx.mid_n xrx.mid_p vdd vdd 1 yes xrx.mid_n -"
    echo "rx_align_down receiver nmos_rvt 20 1 xrx.mid_n xrx.mid_p 0 0 1 yes xrx.mid_n -"
    echo "rx_out_up receiver pmos_lvt 20 8 ck_p xrx.mid_n vdd vdd 1 yes ck_p -"
    echo "rx_out_down receiver nmos_lvt 20 8 ck_p xrx.mid_n 0 0 1 yes ck_p -"
    echo "drv_sense_up driver pmos_slvt 20 3 xdrv8.sense_b ph8_p vdd vdd 1 no xdrv8.sense_b -"
    echo "drv_sense_down driver nmos_slvt 20 3 xdrv8.sense_b ph8_p 0 0 1 no xdrv8.sense_b -"
    echo "drv_first_up driver pmos_slvt 20 6 xdrv8.first xdrv8.sense_b vdd vdd 1 no xdrv8.first -"
    echo "drv_first_down driver nmos_slvt 20 6 xdrv8.first xdrv8.sense_b 0 0 1 no xdrv8.first -"
    echo "drv_second_up driver pmos_slvt 20 24 xdrv8.second xdrv8.first vdd vdd 1 no xdrv8.second -"
    echo "drv_second_down driver nmos_slvt 20 24 xdrv8.second xdrv8.first 0 0 1 no xdrv8.second -"
    echo "drv_out_up driver pmos_slvt 20 96 sp8 xdrv8.second vdd vdd 1 no sp8 -"
    echo "drv_out_down driver nmos_slvt 20 96 sp8 xdrv8.second 0 0 1 no sp8 -"
    echo "br_restore_up branch pmos_slvt 20 4 xbr8r.restore xbr8r.wire5 vdd vdd 1 no xbr8r.restore -"
    echo "br_restore_down branch nmos_slvt 20 4 xbr8r.restore xbr8r.wire5 0 0 1 no xbr8r.restore -"
    echo "br_out_up branch pmos_slvt 20 6 rep8 xbr8r.restore vdd vdd 1 no rep8 -"
    echo "br_out_down branch nmos_slvt 20 6 rep8 xbr8r.restore 0 0 1 no rep8 -"
} > "$PLAN/devices.txt"

# Place the kicks and the devices' points on the locked run's last cycle
"$RJITTER" plan --wave "$TRACE" --vdd "$VDD" --period-ps "$PERIOD" --clock-at-ps $CLOCK_AT --nodes "$PLAN/nodes.txt" \
    --devices "$PLAN/devices.txt" --first-cycle $FIRST_KICK --charge-fc $CHARGE --min-width-ps $MIN_WIDTH \
    --grid 16 --edge-points 8 --out "$PLAN" > "$PLAN/plan.meas" 2> "$PLAN/plan.err" || fail "rjitter plan: $(cat "$PLAN/plan.err")"
value() { awk -v k="$1" '$1 == k { print $3 }' "$PLAN/plan.meas"; }
TAIL_FROM=$(value tail_from); TAIL_TO=$(value tail_to)
STEP_CYCLE=$(value step_cycle); STEP_FROM=$(value step_from); STEP_TO=$(value step_to)
[ -n "$STEP_TO" ] || fail "the plan gave no cycles"
say "$(value kicks) kicks of $CHARGE fC from cycle $FIRST_KICK, $(value points) device points, vctrl step in cycle $STEP_CYCLE"

# Run the kicks in one transient, then step vctrl
KICKS=$RUN/kicks
mkdir -p "$KICKS"
cp "$PLAN/kicks.inc" "$KICKS/kicks.inc"
write_include "$KICKS" "$BAND" "$locked" "$(calc "$CLOCK_AT + ($STEP_TO + 1.2) * $PERIOD")" \
    "$(calc "$CLOCK_AT + $STEP_CYCLE * $PERIOD")p"
run_deck "$KICKS" noise_kicks "kick run complete" || fail "the kick run failed (see $KICKS/run.log)"
say "kick run: $(awk '/Total analysis time/ { print $NF; exit }' "$KICKS/run.log") s"

# Run .noise of every traced device alone at each point of its cycle
echo ".include $SIGNOFF_HEADER" > "$PLAN/devices_header.inc"
rm -f "$PLAN"/device_*.dat
run_deck "$PLAN" noise_devices "devices run complete" || fail "the device .noise run failed (see $PLAN/run.log)"

# Run .noise of the bias lines and the pump at the lock level
BLOCKS=$RUN/blocks
mkdir -p "$BLOCKS"
{
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".param vctrl_level=$locked"
    echo ".param bit0=$((BAND & 1)) bit1=$(((BAND >> 1) & 1)) bit2=$(((BAND >> 2) & 1)) bit3=$(((BAND >> 3) & 1))"
} > "$BLOCKS/blocks.inc"
run_deck "$BLOCKS" noise_blocks "blocks run complete" || fail "the bias and pump .noise run failed (see $BLOCKS/run.log)"

# Combine the sensitivities and the sources
"$RJITTER" combine --data "$KICKS/kicks.dat" --kicks "$PLAN/kicks.txt" --anchors "$PLAN/anchors.txt" \
    --points "$PLAN/points.txt" --devices "$PLAN/devices.txt" --device-noise "$PLAN" \
    --vbn-noise "$BLOCKS/vbn_noise.dat" --vbp-noise "$BLOCKS/vbp_noise.dat" \
    --pump-idle-noise "$BLOCKS/pump_idle_noise.dat" --pump-on-noise "$BLOCKS/pump_on_noise.dat" \
    --pump-duty "$(calc "$PUMP_PULSE / $PERIOD")" --loop-cap-f "$(calc "0.2e-12 * $SIGNOFF_CSCALE")" \
    --vctrl-step $VCTRL_STEP --return-tolerance-ps $RETURN_TOLERANCE \
    --reference-from $REFERENCE_FROM --reference-to $REFERENCE_TO --tail-from "$TAIL_FROM" --tail-to "$TAIL_TO" \
    --step-from "$STEP_FROM" --step-to "$STEP_TO" --period-ps "$PERIOD" --vdd "$VDD" --frequency-ghz $FREQ_GHZ \
    --phase-noise "$RUN/phase_noise.txt" > "$RUN/rjitter.meas" 2> "$RUN/rjitter.err" \
    || fail "rjitter combine: $(cat "$RUN/rjitter.err")"
cat "$RUN/rjitter.meas" >> "$LOG"
say "ESTIMATE: rj_rms_ps is each device's noise along the locked cycle times its kick sensitivity, 1 to 100 MHz, with no credit for the loop"
grep -E '^(rj_rms_ps|share_[a-z_]+_pct|flicker_share_pct) = ' "$RUN/rjitter.meas"

times > "$RUN/times"
say "CPU time: $(awk 'NR == 2 { print $1, "user,", $2, "system" }' "$RUN/times")"
