#!/bin/bash
# Divider and sampler design benches

set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
BENCH=$ROOT/bench

# Corner set-up comes from signoff sim, one corner and temperature a run
if [ -z "${SIGNOFF_HEADER:-}" ] || [ -z "${SIGNOFF_DIR:-}" ]; then
    echo "div_sample: run it through signoff: signoff sim signoff/jesspinedll.toml div_sample --corner tt (or make div_sample CORNER=tt)" >&2
    exit 2
fi
POINTS="${SIGNOFF_CORNER:?}:${SIGNOFF_TEMP:?}"
PATTERN_POINTS=$POINTS
LOAD_POINTS=$POINTS
RESOLVE_POINTS=$POINTS
DIVIDER_GHZ="2.4 4.8"
MAX_GHZ_STEPS="6 8 10 12 16 20 25"
JOBS=$(( $(nproc) >= 4 ? 2 : 1 ))

command -v ngspice >/dev/null || { echo "div_sample: ngspice is not on PATH" >&2; exit 2; }
command -v python3 >/dev/null || { echo "div_sample: python3 is not on PATH" >&2; exit 2; }
for deck in div window pattern load resolve; do
    [ -f "$BENCH/div_sample_$deck.sp" ] || { echo "div_sample: bench/div_sample_$deck.sp is missing" >&2; exit 2; }
done

say() { echo "div_sample: $*" >&2; }

tag() { local corner=${1%%:*} temp=${1#*:}; echo "${corner}_${temp/-/m}"; }

# Take the point's folder, header, cells and supply from signoff
prepare() {
    local point=$1
    POINT_DIR[$point]=$SIGNOFF_DIR
    POINT_VDD[$point]=${SIGNOFF_VDD:?}
    POINT_HEADER[$point]=$SIGNOFF_HEADER
    POINT_NETLIST[$point]=$SIGNOFF_NETLIST
}

# Write a deck from its template into a run folder: deck point run key=value...
write_deck() {
    local deck=$1 point=$2 run=$3; shift 3
    local dir=${POINT_DIR[$point]}/$run
    mkdir -p "$dir"
    local edits=(-e "s|@header@|${POINT_HEADER[$point]}|" -e "s|@netlist@|${POINT_NETLIST[$point]}|")
    local pair
    for pair in "$@"; do edits+=(-e "s|@${pair%%=*}@|${pair#*=}|g"); done
    sed "${edits[@]}" "$BENCH/div_sample_$deck.sp" > "$dir/deck.sp"
    if grep -q "@[a-z]*@" "$dir/deck.sp"; then say "unfilled field in $dir/deck.sp"; exit 2; fi
    echo "$dir"
}

# Run one deck and check that ngspice reached the end.
simulate() {
    local dir=$1 point=$2
    if ! (cd "$dir" && ngspice -b deck.sp > deck.log 2>&1); then
        echo "ngspice exited non-zero" > "$dir/failed"; return 1
    fi
    if grep -qiE "timestep too small|simulation\(s\) aborted|simulation interrupted|no such vector|cannot open|error on line" "$dir/deck.log"; then
        grep -iE "timestep too small|aborted|interrupted|no such vector|cannot open|error on line" "$dir/deck.log" | head -3 > "$dir/failed"; return 1
    fi
    rm -f "$dir/failed"
}

# Keep at most JOBS simulations running.
throttle() { while [ "$(jobs -rp | wc -l)" -ge "$JOBS" ]; do wait -n || true; done; }

read -r -d '' POST <<'PYTHON' || true
import sys, math
import numpy as np

trapezoid = getattr(np, "trapezoid", None) or np.trapz

def load(path):
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10:
        sys.exit(f"{path}: too few rows")
    return {n: data[:, i] for i, n in enumerate(names)}

def crossings(t, v, level, rising=True):
    a, b = v[:-1] - level, v[1:] - level
    idx = np.where((a < 0) & (b >= 0))[0] if rising else np.where((a > 0) & (b <= 0))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])

def at(t, v, when):
    return np.interp(when, t, v)

def charge(t, i, start, stop):
    keep = (t >= start) & (t <= stop)
    return trapezoid(i[keep], t[keep])

def divider(path, vdd, period, release1, assert2, release2):
    w = load(path); t = w["time"]; out = w["v(out)"]; ck = w["v(ck)"]
    failures = []
    # reset level
    for start, stop in ((0.15e-9, release1), (assert2 + 0.15e-9, release2)):
        keep = (t >= start) & (t <= stop)
        if out[keep].min() < 0.9 * vdd:
            failures.append("reset_level")
    # ratio after each release
    edges = crossings(t, out, vdd / 2)
    ratios = []
    for start, stop in ((release1, assert2), (release2, t[-1])):
        inside = edges[(edges > start) & (edges < stop)]
        if len(inside) < 2:
            failures.append("too_few_edges")
            continue
        ratios += list(np.diff(inside) / period)
    ratio = float(np.mean(ratios)) if ratios else 0.0
    if not ratios or max(abs(r - 8) for r in ratios) > 0.02:
        failures.append("ratio")
    after = edges[edges > release2]
    first = (after[0] - release2) / period if len(after) else float("nan")
    # output swing
    keep = t > release2 + 2 * period
    swing = (out[keep].max() - out[keep].min()) / vdd
    if swing < 0.9:
        failures.append("swing")
    # ck load and power
    ckrise = crossings(t, ck, vdd / 2)
    ckrise = ckrise[ckrise > t[-1] - 8 * period]
    cin = charge(t, w["i(vprobe)"], ckrise[0] - period / 4, ckrise[0] + period / 4) / vdd if len(ckrise) else float("nan")
    keep = t > t[-1] - 8 * period
    power = -trapezoid(w["i(vdiv)"][keep], t[keep]) / (t[keep][-1] - t[keep][0]) * vdd
    print(f"ratio={ratio:.4f} first_rise_periods={first:.2f} swing={swing:.3f} ck_cin_ff={cin*1e15:.3f} power_uw={power*1e6:.2f} failures={','.join(failures) or 'none'}")

def window(path, vdd):
    w = load(path); t = w["time"]
    t0 = crossings(t, w["v(ph0)"], vdd / 2)
    t8 = crossings(t, w["v(ph8)"], vdd / 2)
    rows = []
    for i in range(len(t0) - 1):
        if t0[i] < 1.0e-9 - 1e-12:
            continue
        k = np.argmin(abs(t8 - t0[i]))
        offset = (t8[k] - t0[i]) * 1e12
        read = t0[i + 1] - 5e-12
        bits = [int(at(t, w[n], read) > vdd / 2) for n in ("v(xsample.early)", "v(xsample.low)", "v(xsample.high)")]
        rows.append((offset, bits))
    flips = {}
    for j, name in enumerate(("el", "win_lo", "win_hi")):
        seq = [b[j] for _, b in rows]
        changes = [i for i in range(1, len(seq)) if seq[i] != seq[i - 1]]
        if len(changes) != 1 or seq[0] != 1 or seq[-1] != 0:
            flips[name] = float("nan")
        else:
            i = changes[0]
            flips[name] = (rows[i - 1][0] + rows[i][0]) / 2
    # retimed outputs
    # Each output read just before a clk_lg edge must equal its flop at the edge before, unless
    # the flop moved within the 60 ps around that edge.
    clk = crossings(t, w["v(clk_lg)"], vdd / 2)
    clk = clk[clk > 1.2e-9]
    checked = wrong = 0
    for n in range(len(clk) - 1):
        for flop, pin in (("v(xsample.early)", "v(el)"), ("v(xsample.low)", "v(win_lo)"), ("v(xsample.high)", "v(win_hi)")):
            near = (t > clk[n] - 20e-12) & (t < clk[n] + 40e-12)
            level = w[flop][near]
            if level.max() > 0.9 * vdd and level.min() < 0.1 * vdd:
                continue
            expect = at(t, w[flop], clk[n]) > vdd / 2
            got = at(t, w[pin], clk[n + 1] - 20e-12)
            checked += 1
            if (got > vdd / 2) != expect or min(got, vdd - got) > 0.1 * vdd:
                wrong += 1
    el, lo, hi = flips["el"], flips["win_lo"], flips["win_hi"]
    print(f"el_flip_ps={el:.2f} lo_flip_ps={lo:.2f} hi_flip_ps={hi:.2f} delay_lo_ps={el-lo:.2f} delay_hi_ps={hi-el:.2f} "
          f"retimed_reads={checked} retimed_wrong={wrong} offsets={len(rows)} first_offset_ps={rows[0][0]:.2f} last_offset_ps={rows[-1][0]:.2f}")

def pattern(path, vdd):
    w = load(path); t = w["time"]
    clk = crossings(t, w["v(clk_lg)"], vdd / 2)
    clk = clk[clk > 0.6e-9]
    phases = [w[f"v(ph{k})"] for k in range(9)]
    outs = [w[f"v(s{k})"] for k in range(9)]
    reads = []
    worst = 1.0
    for n in range(len(clk) - 1):
        got = []
        for k in range(9):
            level = at(t, outs[k], clk[n + 1] - 20e-12)
            worst = min(worst, abs(level - vdd / 2) / (vdd / 2))
            got.append(int(level > vdd / 2))
        reads.append((clk[n], got))
    # common sampling instant
    # Rising and falling inputs are sampled up to 3 ps apart at ss, so a bit whose phase has an edge
    # within 3 ps of the instant may read either way and is not judged.
    edges = [np.concatenate((crossings(t, p, vdd / 2), crossings(t, p, vdd / 2, rising=False))) for p in phases]
    good, skipped = [], []
    for delay in np.arange(-30e-12, 120e-12, 0.25e-12):
        wrong = close = 0
        for c, got in reads:
            for k in range(9):
                if np.min(abs(edges[k] - (c + delay))) < 3e-12:
                    close += 1
                elif int(at(t, phases[k], c + delay) > vdd / 2) != got[k]:
                    wrong += 1
        if wrong == 0:
            good.append(delay)
            skipped.append(close)
    patterns = " ".join("".join(str(b) for b in got) for _, got in reads)
    if good:
        print(f"reads={len(reads)} aperture_min_ps={good[0]*1e12:.2f} aperture_max_ps={good[-1]*1e12:.2f} "
              f"bits_at_an_edge={min(skipped)} worst_level_margin={worst:.3f} patterns={patterns}")
    else:
        print(f"reads={len(reads)} aperture_min_ps=nan aperture_max_ps=nan bits_at_an_edge=nan worst_level_margin={worst:.3f} patterns={patterns}")

def inputs(path, vdd, period, first):
    w = load(path); t = w["time"]
    start = t[-1] - 8 * period
    stage = period / 8

    # driver delay after the source edge
    def delay(node, k):
        result = []
        for rising in (True, False):
            edges = crossings(t, w[node], vdd / 2, rising)
            edges = edges[edges > start]
            ideal = first + k * stage + 7.5e-12 + (0 if rising else period / 2)
            result.append(np.mean([(e - ideal) - round((e - ideal) / period) * period for e in edges]))
        return np.array(result)

    reference = [delay("v(ref1)", 1), delay("v(ref2)", 1)]
    equivalent, total = {}, {}
    for name, k, probe in (("ph0", 0, "i(vp0)"), ("ph1", 1, "i(vp1)"), ("ph8", 8, "i(vp8)"), ("load", 1, "i(vpl)")):
        # grounded capacitance of the same delay
        d = delay(f"v({name})", k)
        equivalent[name] = np.mean(0.2e-15 + (d - reference[0]) / (reference[1] - reference[0]) * 0.1e-15)
        # whole charge of an edge
        rise = crossings(t, w[f"v({name})"], vdd / 2)
        fall = crossings(t, w[f"v({name})"], vdd / 2, rising=False)
        rise = rise[(rise > start + period / 4) & (rise < t[-1] - period / 4)]
        fall = fall[(fall > start + period / 4) & (fall < t[-1] - period / 4)]
        qr = np.mean([charge(t, w[probe], r - period / 4, r + period / 4) for r in rise])
        qf = np.mean([-charge(t, w[probe], f - period / 4, f + period / 4) for f in fall])
        total[name] = (qr + qf) / 2 / vdd
    keep = t > start
    span = t[keep][-1] - t[keep][0]
    power = {n: -trapezoid(w[f"i({n})"][keep], t[keep]) / span * vdd for n in ("vsample", "vdiv", "vload")}
    print(" ".join(f"cin_{n}_ff={c*1e15:.4f}" for n, c in total.items()),
          " ".join(f"ceq_{n}_ff={c*1e15:.4f}" for n, c in equivalent.items()),
          " ".join(f"load_vs_{n}_pct={(equivalent['load']/equivalent[n]-1)*100:.2f}" for n in ("ph0", "ph1", "ph8")),
          f"sample_uw={power['vsample']*1e6:.1f} div_uw={power['vdiv']*1e6:.1f} load_uw={power['vload']*1e6:.2f}")

def resolve(path):
    trials = []
    with open(path) as f:
        for line in f:
            parts = line.split()
            if len(parts) == 4 and parts[0] == "trial":
                trials.append(tuple(float(x) for x in parts[1:]))
    if len(trials) < 6:
        sys.exit(f"{path}: too few trials")
    balance = trials[-1][0]
    points = [(abs(m - balance), d) for m, d, _ in trials[:-1] if d > 0 and abs(m - balance) > 0]
    unresolved = sum(1 for _, d, _ in trials if d <= 0)
    fit = [(math.log(x), d) for x, d in points if 1e-16 < x < 2e-12]
    if len(fit) >= 3:
        slope = np.polyfit([a for a, _ in fit], [b for _, b in fit], 1)[0]
        tau = -slope
    else:
        tau = float("nan")
    deepest = min(points)
    fastest = min(d for _, d in points)
    print(f"balance_ps={balance*1e12:.3f} tau_ps={tau*1e12:.2f} fastest_ps={fastest*1e12:.1f} "
          f"deepest_offset_s={deepest[0]:.2e} deepest_delay_ps={deepest[1]*1e12:.1f} unresolved={unresolved}")

command = sys.argv[1]
if command == "divider":
    divider(sys.argv[2], *map(float, sys.argv[3:8]))
elif command == "window":
    window(sys.argv[2], float(sys.argv[3]))
elif command == "pattern":
    pattern(sys.argv[2], float(sys.argv[3]))
elif command == "inputs":
    inputs(sys.argv[2], *map(float, sys.argv[3:6]))
elif command == "resolve":
    resolve(sys.argv[2])
else:
    sys.exit(f"unknown post step {command}")
PYTHON

declare -A POINT_DIR POINT_VDD POINT_HEADER POINT_NETLIST
FAILED=()

# point folders
for point in $(echo "$POINTS $PATTERN_POINTS $LOAD_POINTS $RESOLVE_POINTS" | tr ' ' '\n' | sort -u); do
    prepare "$point"
done

# Print the divider timing of a run: period release1 assert2 release2
divider_times() {
    python3 -c "p=1/($1*1e9); r1=0.6e-9; a2=r1+20*p; r2=a2+0.4e-9; print(f'{p:.6e} {r1:.6e} {a2:.6e} {r2:.6e}')"
}

# Run the divider at one frequency and print its figures.
divider_run() {
    local point=$1 ghz=$2 run=$3 dir
    read -r period release1 assert2 release2 <<< "$(divider_times "$ghz")"
    dir=$(write_deck div "$point" "$run" "period=$period")
    simulate "$dir" "$point" || return 1
    python3 -c "$POST" divider "$dir/div.txt" "${POINT_VDD[$point]}" "$period" "$release1" "$assert2" "$release2" > "$dir/figures"
}

# divider range, reset and highest frequency
say "divider: $POINTS"
for point in $POINTS; do
    for ghz in $DIVIDER_GHZ; do
        throttle
        say "divider $point at $ghz GHz"
        divider_run "$point" "$ghz" "div_$ghz" &
    done
done
wait
for point in $POINTS; do
    for ghz in $DIVIDER_GHZ; do
        figures=${POINT_DIR[$point]}/div_$ghz/figures
        if [ ! -s "$figures" ]; then FAILED+=("divider $point $ghz GHz: simulation"); continue; fi
        grep -q "failures=none" "$figures" || FAILED+=("divider $point $ghz GHz: $(sed 's/.*failures=//' "$figures")")
    done
    best=none
    for ghz in $MAX_GHZ_STEPS; do
        say "divider $point at $ghz GHz"
        if divider_run "$point" "$ghz" "fmax_$ghz" && grep -q "failures=none" "${POINT_DIR[$point]}/fmax_$ghz/figures"; then
            best=$ghz
        else
            break
        fi
    done
    echo "$best" > "${POINT_DIR[$point]}/div_max_ghz"
done

# window sweep, -20 to +20 ps
say "window: $POINTS"
for point in $POINTS; do
    throttle
    dir=$(write_deck window "$point" window "start=-20.25p" "step=0.5p" "cycles=82")
    say "window $point"
    ( simulate "$dir" "$point" && python3 -c "$POST" window "$dir/window.txt" "${POINT_VDD[$point]}" > "$dir/figures" ) &
done
wait

# pattern reads
say "pattern: $PATTERN_POINTS"
for point in $PATTERN_POINTS; do
    throttle
    dir=$(write_deck pattern "$point" pattern "tstop=15.3n")
    say "pattern $point"
    ( simulate "$dir" "$point" && python3 -c "$POST" pattern "$dir/pattern.txt" "${POINT_VDD[$point]}" > "$dir/figures" ) &
done
wait

# input load and power
say "load: $LOAD_POINTS"
for point in $LOAD_POINTS; do
    throttle
    dir=$(write_deck load "$point" load)
    say "load $point"
    ( simulate "$dir" "$point" && python3 -c "$POST" inputs "$dir/load.txt" "${POINT_VDD[$point]}" 208.33e-12 0.3e-9 > "$dir/figures" ) &
done
wait

# early-late resolution
say "resolve: $RESOLVE_POINTS"
for point in $RESOLVE_POINTS; do
    throttle
    half=$(python3 -c "print(${POINT_VDD[$point]}/2)")
    dir=$(write_deck resolve "$point" resolve "low=-6e-12" "high=6e-12" "trials=18" "tstop=0.58n" "half=$half")
    say "resolve $point"
    ( simulate "$dir" "$point" && python3 -c "$POST" resolve "$dir/deck.log" > "$dir/figures" ) &
done
wait

# figures
report() {
    local prefix=$1 file=$2
    local key value
    for pair in $(cat "$file"); do
        case $pair in *=*) ;; *) continue ;; esac
        key=${pair%%=*}; value=${pair#*=}
        case $key in patterns|failures) continue ;; esac
        echo "${prefix}_$key = $value"
    done
}

within() { python3 -c "import sys; v=float('$1'); sys.exit(0 if $2 <= v <= $3 else 1)" 2>/dev/null; }

say "figures"
for point in $POINTS; do
    name=$(tag "$point")
    for ghz in $DIVIDER_GHZ; do
        figures=${POINT_DIR[$point]}/div_$ghz/figures
        if [ -s "$figures" ]; then report "div8_${name}_${ghz/./g}" "$figures"; fi
    done
    echo "div8_${name}_max_ghz = $(cat "${POINT_DIR[$point]}/div_max_ghz")"
    if [ "$(cat "${POINT_DIR[$point]}/div_max_ghz")" = none ]; then FAILED+=("divider $point: no frequency above 4.8 GHz"); fi
    figures=${POINT_DIR[$point]}/window/figures
    if [ ! -s "$figures" ]; then FAILED+=("window $point: simulation"); continue; fi
    report "window_${name}" "$figures"
    for key in delay_lo_ps delay_hi_ps; do
        value=$(tr ' ' '\n' < "$figures" | sed -n "s/^$key=//p")
        if ! within "$value" 6 11; then FAILED+=("window $point: $key = $value outside 6 to 11 ps"); fi
    done
    value=$(tr ' ' '\n' < "$figures" | sed -n "s/^el_flip_ps=//p")
    if ! within "$value" -2 2; then FAILED+=("window $point: el flips at $value ps"); fi
    value=$(tr ' ' '\n' < "$figures" | sed -n "s/^retimed_wrong=//p")
    if [ "$value" != 0 ]; then FAILED+=("window $point: $value retimed reads wrong"); fi
done
for point in $PATTERN_POINTS; do
    figures=${POINT_DIR[$point]}/pattern/figures
    if [ ! -s "$figures" ]; then FAILED+=("pattern $point: simulation"); continue; fi
    report "pattern_$(tag "$point")" "$figures"
    say "pattern $point reads $(sed 's/.*patterns=//' "$figures")"
    if grep -q "aperture_min_ps=nan" "$figures"; then FAILED+=("pattern $point: no sampling instant explains the reads"); fi
    value=$(tr ' ' '\n' < "$figures" | sed -n "s/^worst_level_margin=//p")
    if ! within "$value" 0.8 1.2; then FAILED+=("pattern $point: outputs not at full swing ($value)"); fi
done
for point in $LOAD_POINTS; do
    figures=${POINT_DIR[$point]}/load/figures
    if [ ! -s "$figures" ]; then FAILED+=("load $point: simulation"); continue; fi
    report "load_$(tag "$point")" "$figures"
    for key in load_vs_ph1_pct load_vs_ph0_pct load_vs_ph8_pct; do
        value=$(tr ' ' '\n' < "$figures" | sed -n "s/^$key=//p")
        if ! within "$value" -10 10; then FAILED+=("load $point: $key = $value"); fi
    done
done
for point in $RESOLVE_POINTS; do
    figures=${POINT_DIR[$point]}/resolve/figures
    if [ ! -s "$figures" ]; then FAILED+=("resolve $point: simulation"); continue; fi
    report "resolve_$(tag "$point")" "$figures"
done

# failed simulations and checks
# The search for the highest divider frequency ends in a failure by design and is left out.
for dir in $(find "${POINT_DIR[@]}" -name failed -not -path "*/fmax_*" 2>/dev/null | xargs -r -n1 dirname | sort -u); do
    FAILED+=("simulation in $dir: $(head -1 "$dir/failed")")
done
if [ ${#FAILED[@]} -gt 0 ]; then
    say "${#FAILED[@]} checks failed"
    printf 'div_sample: failed: %s\n' "${FAILED[@]}" >&2
    exit 1
fi
say "all checks passed"
