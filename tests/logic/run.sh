#!/bin/bash
# Logic bench
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
BENCH=$ROOT/build/model/logic_bench

# Delay factors for the drift cases. A 5% supply drop at 0.78, the worst supply sensitivity that
# the first line's stage showed, slows the line by 4%. Temperature takes 10%, the largest move of
# the line bench's range figures between -40 and 125 C at tt.
SUPPLY_FACTOR=1.04
TEMP_FACTOR=1.10

if [ $# -ge 1 ]; then
    # Tables from a folder: corner and run default to tt and the folder itself
    TABLES=$(cd "$1" && pwd)
    CORNER=${2:-tt}
    RUN_ID=${3:-$TABLES}
else
    # The committed tables at tt, since the bench checks sequencing and not a corner
    # make logic-tables measures them again after a change to the blocks.
    TABLES=$ROOT/tests/cases/logic
    CORNER=tt
    RUN_ID=tests/cases/logic
    for table in line.tab pump.tab blocks.txt trim.tab; do
        [ -s "$TABLES/$table" ] || { echo "logic: $TABLES/$table is missing" >&2; exit 1; }
    done
fi

# Run the Icarus reset test, whose figure this bench prints too
reset_log=${SIGNOFF_DIR:-$ROOT/build/rtl}/reset.log
mkdir -p "$(dirname "$reset_log")"
echo "logic: running the reset test, log in $reset_log" >&2
reset_status=0
bash "$ROOT/tests/reset/run.sh" > "$reset_log" 2>&1 || reset_status=$?
unknowns=$(grep -E '^reset_unknowns = [0-9]+$' "$reset_log" | tail -n 1)
[ -n "$unknowns" ] || { echo "logic: the reset test printed no reset_unknowns figure (see $reset_log)" >&2; exit 1; }
if [ "$reset_status" -ne 0 ] && ! grep -q "unknown outputs after reset" "$reset_log"; then
    echo "logic: the reset test failed for another reason than unknown outputs (see $reset_log)" >&2
    exit 1
fi
echo "$unknowns"

echo "logic: building the bench" >&2
make -s -C "$ROOT/model" logic >&2

echo "logic: running on $TABLES (corner $CORNER, run $RUN_ID)" >&2
exec "$BENCH" --tables "$TABLES" --corner "$CORNER" --run "$RUN_ID" \
    --supply-factor "$SUPPLY_FACTOR" --temp-factor "$TEMP_FACTOR" --misses "$ROOT/tests/cases/logic/misses.txt"
