#!/bin/bash
# Line table superposition check

set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
MEAS=$ROOT/build/bin/meas
MODEL=$ROOT/build/model/dll_model

if [ $# -lt 2 ] || [ $# -gt 3 ]; then
    echo "usage: bash bench/line_superposition.sh RUN CORNER [OUT], RUN being the model bench's folder and OUT" \
        "the folder for the superposed table (default RUN/superposed)" >&2
    exit 2
fi
[ -d "$1" ] || { echo "line-superposition: no folder $1" >&2; exit 2; }
RUN=$(cd "$1" && pwd)
CORNER=$2
OUT=${3:-$RUN/superposed}
say() { echo "line-superposition: $*"; }
fail() { echo "line-superposition: $*" >&2; exit 1; }

# Check the run
for tool in "$MEAS" "$MODEL"; do [ -x "$tool" ] || fail "$tool is missing (make all)"; done
for file in line.tab pump.tab trim.tab blocks.txt model.figures; do
    [ -s "$RUN/$file" ] || fail "$RUN/$file is missing; the model bench did not finish"
done
bands=$(ls -d "$RUN"/tables/line_band* 2> /dev/null | wc -l)
(( bands == 16 )) || fail "$RUN holds $bands measured bands, not 16"
mkdir -p "$OUT"

# Superpose the table from its bit bands
say "superposing bands 3, 5, 6, 7 and 9 to 15 from bands 0, 1, 2, 4 and 8 of $RUN/line.tab"
"$MEAS" superpose "$RUN/line.tab" --out "$OUT/line.tab" --rows "$OUT/points.txt" > "$OUT/figures.txt" ||
    fail "meas superpose failed on $RUN/line.tab"
cp "$RUN/pump.tab" "$RUN/trim.tab" "$RUN/blocks.txt" "$OUT/"

# Take the table's own error: the last change between chains, and the settle limits of the bench
# (0.5% a cycle inside the control window, 1% at its ends and beyond)
say "table's own error from the last two chains of every passing point"
for file in "$RUN"/tables/line_band*/points; do
    band=${file%/points}; band=${band##*line_band}
    awk -v band="$band" '$2 == 1 { print band, $1, $3, $4 }' "$file"
done > "$OUT/changes.txt"
[ -s "$OUT/changes.txt" ] || fail "no passing point in $RUN/tables"
read -r change_ps change_pct < <(awk '{ c = $4 < 0 ? -$4 : $4; if (c > w) { w = c; p = 100 * c / $3 } }
    END { printf "%.3f %.3f\n", w, p }' "$OUT/changes.txt")

# Hold each point to the settle limit of its level
over=$(awk 'NR > 1 { v = $2 + 0; limit = (v <= 0.25 || v >= 0.45) ? 1.0 : 0.5; e = $6 < 0 ? -$6 : $6
    if (e > limit) n++ } END { print n + 0 }' "$OUT/points.txt")

# Run the model on the superposed table
say "model figures on the superposed table"
"$MODEL" figures --tables "$OUT" --corner "$CORNER" --run "$RUN" --out "$OUT/model" > "$OUT/model.figures" \
    2> "$OUT/model.log" || fail "the model failed on the superposed table (see $OUT/model.log)"

# Report
figure() { awk -v key="$1" '$1 == key && $2 == "=" { print $3; found = 1 } END { exit !found }' "$2"; }
echo
echo "| figure | full table | superposed |"
echo "|---|---|---|"
for name in cold_lock_us bands_rejecting_false_lock unlocked_points bw_min_mhz bw_max_mhz bw_ratio; do
    full=$(figure "$name" "$RUN/model.figures") || fail "$RUN/model.figures has no $name"
    superposed=$(figure "$name" "$OUT/model.figures") || fail "$OUT/model.figures has no $name"
    echo "| $name | $full | $superposed |"
done
echo
cat "$OUT/figures.txt"
echo "largest_change_ps = $change_ps"
echo "largest_change_pct = $change_pct"
echo "points_over_settle_limit = $over"
if (( over > 0 )); then
    say "at $CORNER, superposition misses $over points by more than the settle limit (0.5% inside the window, 1% at its ends); see $OUT/points.txt"
    exit 1
fi
say "at $CORNER, superposition holds within the settle limits at every point"
