#!/bin/bash
# Offset arbiter bench

set -u

ROOT=$(cd "$(dirname "$0")/.." && pwd)
MEAS=$ROOT/build/bin/meas

# Corner set-up comes from signoff sim
if [ -z "${SIGNOFF_HEADER:-}" ] || [ -z "${SIGNOFF_DIR:-}" ] || [ -z "${SIGNOFF_NETLIST:-}" ]; then
    echo "arb: run it through signoff: signoff sim signoff/jesspinedll.toml arb --corner tt" >&2
    exit 2
fi
[ $# -eq 0 ] || { echo "arb: takes no arguments; set the corner with signoff sim --corner and --at temp=T" >&2; exit 2; }
command -v ngspice > /dev/null || { echo "arb: ngspice is not on the PATH" >&2; exit 1; }
[ -x "$MEAS" ] || { echo "arb: $MEAS is missing; run make meas" >&2; exit 1; }
for file in bench/arb.sp bench/draws.sh; do
    [ -f "$ROOT/$file" ] || { echo "arb: $file is missing" >&2; exit 1; }
done
source "$ROOT/bench/draws.sh"
cd "$SIGNOFF_DIR" || { echo "arb: cannot enter $SIGNOFF_DIR" >&2; exit 1; }
echo "arb: corner $SIGNOFF_CORNER, $SIGNOFF_TEMP C, vdd $SIGNOFF_VDD V, in $SIGNOFF_DIR"

fail() {
    echo "arb: $*" >&2
    exit 1
}

calc() {
    awk "BEGIN { printf \"%.6g\", ($1) }"
}

# Seed 0 is the circuit without offsets. Each seed takes a coarse sweep of the source skew over
# plus and minus SPAN, then a fine sweep over one coarse step either side of the coarse flip, each
# sweep in one transient of CYCLES cycles.
SEEDS=${SEEDS:-20}
[[ $SEEDS =~ ^[1-9][0-9]*$ ]] || fail "SEEDS must be a positive count, not '$SEEDS'"
FREQ_GHZ=4.8
PERIOD=$(calc "1000/$FREQ_GHZ")
SPAN=5
CYCLES=24
WARM=3
STEP_DIVISOR=800
JOBS=2
SIGMA_LIMIT_PS=0.25
FILES=("$SIGNOFF_NETLIST" "$ROOT/bench/arb.sp")

# Evenly spaced skews, ps
sweep() {
    awk -v low="$1" -v high="$2" -v n=$CYCLES 'BEGIN { for (i = 0; i < n; i++) printf "%s%.5f", (i ? "," : ""), low + (high - low) * i / (n - 1) }'
}

# Write and run one sweep: folder, seed, skews; prints the tool's figures
run_sweep() {
    local dir=$1 seed=$2 skews=$3 cells file
    mkdir -p "$dir"
    awk -v list="$skews" -v warm=$WARM -v period="$PERIOD" -v vdd="$SIGNOFF_VDD" 'BEGIN {
        n = split(list, skew, ",")
        line = "Vfb_src fb_src 0 pwl(0 0"
        for (i = 0; i < warm + n; i++) {
            s = (i < warm) ? skew[1] : skew[i - warm + 1]
            t = 100 + i * period + s
            line = line sprintf(" %.5fp 0 %.5fp %s %.5fp %s %.5fp 0", t, t + 20, vdd, t + period / 2, vdd, t + period / 2 + 20)
        }
        print line ")"
    }' > "$dir/fb_source.inc"
    if (( seed == 0 )); then
        cells=("${FILES[@]}")
    else
        draw_copies "$dir/drawn" "${FILES[@]}" > "$dir/devices.txt" || return 1
        cells=()
        for file in "${FILES[@]}"; do
            cells+=("$dir/drawn/$(basename "$file")")
        done
    fi

    # The first seed option wins in ngspice, so it goes ahead of the corner header
    {
        echo "* arbiter sweep, seed $seed"
        (( seed > 0 )) && echo ".option seed=$seed"
        echo ".param period=${PERIOD}p warm=$WARM cycles=$CYCLES step=$(calc "$PERIOD/$STEP_DIVISOR")p"
        echo ".include $SIGNOFF_HEADER"
        for file in "${cells[@]}"; do
            echo ".include $file"
        done
        echo ".end"
    } > "$dir/arb.sp"
    (cd "$dir" && ngspice -b arb.sp > arb.log 2>&1)
    local status=$?
    (( status == 0 )) || { echo "arb: seed $seed: ngspice exited with $status (see $dir/arb.log)" >&2; return 1; }
    if grep -q -i "aborted\|timestep too small" "$dir/arb.log" || ! grep -q "^arb_run = done" "$dir/arb.log"; then
        echo "arb: seed $seed: the run did not finish (see $dir/arb.log)" >&2
        return 1
    fi
    "$MEAS" arbiter "$dir/arb.dat" --ref 'v(ref_mon)' --fb 'v(fb_mon)' --ref-tap 'v(tap0)' --fb-tap 'v(rep8)' \
        --decision 'v(xarb.fb_won)' --output 'v(early)' --clock 'v(clk_lg)' --skews "$skews" --period "$PERIOD" \
        --from "$(calc "(100+($WARM-0.2)*$PERIOD)*1e-12")" --vdd "$SIGNOFF_VDD" > "$dir/figures.txt" 2> "$dir/meas.err" \
        || { echo "arb: seed $seed: meas arbiter failed: $(cat "$dir/meas.err")" >&2; return 1; }
}

figure() {
    awk -v key="$2" '$1 == key && $2 == "=" { print $3; exit }' "$1"
}

# Coarse then fine sweep of one seed
run_seed() {
    local seed=$1 dir=seed$1 flip step
    run_sweep "$dir/coarse" "$seed" "$(sweep -$SPAN $SPAN)" || return 1
    flip=$(figure "$dir/coarse/figures.txt" source_flip_ps)
    step=$(calc "2*$SPAN/($CYCLES-1)")
    run_sweep "$dir/fine" "$seed" "$(sweep "$(calc "$flip-$step")" "$(calc "$flip+$step")")" || return 1
    echo "arb: seed $seed: flip at $(figure "$dir/fine/figures.txt" monitor_flip_ps) ps at the arbiter, $(figure "$dir/fine/figures.txt" tap_flip_ps) ps at the taps"
}

# run the seeds, two at a time
for seed in $(seq 0 "$SEEDS"); do
    while [ "$(jobs -rp | wc -l)" -ge $JOBS ]; do
        wait -n
    done
    run_seed "$seed" > "seed$seed.out" 2>&1 &
done
wait
for seed in $(seq 0 "$SEEDS"); do
    cat "seed$seed.out"
    [ -s "seed$seed/fine/figures.txt" ] || fail "seed $seed has no result (see $SIGNOFF_DIR/seed$seed.out)"
done
echo "arb: all runs finished"

# collect each seed's offsets and checks
: > offsets.txt
margin=1
for seed in $(seq 0 "$SEEDS"); do
    for pass in coarse fine; do
        file=seed$seed/$pass/figures.txt
        for key in monitor_flip_ps tap_flip_ps monitor_gap_ps output_rail_margin; do
            [ -n "$(figure "$file" $key)" ] || fail "seed $seed: no $key in $SIGNOFF_DIR/$file"
        done
        margin=$(calc "$(figure "$file" output_rail_margin) < $margin ? $(figure "$file" output_rail_margin) : $margin")
    done
    file=seed$seed/fine/figures.txt
    arbiter=$(figure "$file" monitor_flip_ps)
    front=$(calc "$(figure "$file" tap_flip_ps) - ($arbiter)")
    echo "$seed $arbiter $front $(figure "$file" monitor_gap_ps)" >> offsets.txt
done
(( $(wc -l < offsets.txt) == SEEDS + 1 )) || fail "offsets.txt holds $(wc -l < offsets.txt) seeds of $((SEEDS + 1))"

# report the nominal offset, then the seeds' spread about their mean
read -r _ nominal front_nominal _ < <(head -1 offsets.txt)
stats() {
    awk -v column="$1" 'NR > 1 { x[++n] = $column; s += $column } END {
        m = s / n
        for (i = 1; i <= n; i++) { v += (x[i] - m)^2; a = (x[i] < 0 ? -x[i] : x[i]); if (a > w) w = a }
        printf "%.4f %.4f %.4f", m, sqrt(v / (n - 1)), w }' offsets.txt
}
read -r arb_mean arb_sigma arb_worst < <(stats 2)
read -r front_mean front_sigma front_worst < <(stats 3)
gap=$(awk '$4 > g { g = $4 } END { printf "%.4f", g }' offsets.txt)
echo "arb_offset_nominal_ps = $nominal"
echo "arb_offset_mean_ps = $arb_mean"
echo "arb_offset_sigma_ps = $arb_sigma"
echo "arb_offset_worst_ps = $arb_worst"
echo "arb_front_nominal_ps = $front_nominal"
echo "arb_front_mean_ps = $front_mean"
echo "arb_front_sigma_ps = $front_sigma"
echo "arb_front_worst_ps = $front_worst"
echo "arb_resolution_ps = $gap"
echo "arb_output_rail_margin = $margin"
echo "arb_seeds = $SEEDS"
echo "arb_sigma_ok = $(calc "$arb_sigma <= $SIGMA_LIMIT_PS ? 1 : 0")"
echo "arb: done"
