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
elif [ -n "${SIGNOFF_DIR:-}" ]; then
    # Measure the tables in this run first
    [ "${SIGNOFF_CORNER:-}" = tt ] ||
        { echo "logic: the bench measures its tables at tt, not at '${SIGNOFF_CORNER:-}'" >&2; exit 2; }
    echo "logic: measuring the tables at tt in $SIGNOFF_DIR" >&2
    bash "$ROOT/bench/loop.sh" tables
    TABLES=$SIGNOFF_DIR
    CORNER=$SIGNOFF_CORNER
    RUN_ID=$SIGNOFF_DIR
else
    echo "usage: bash tests/logic/run.sh [TABLES_DIR [CORNER [RUN_ID]]], or through signoff" >&2
    exit 2
fi

echo "logic: building the bench" >&2
make -s -C "$ROOT/model" logic >&2

echo "logic: running on $TABLES (corner $CORNER, run $RUN_ID)" >&2
exec "$BENCH" --tables "$TABLES" --corner "$CORNER" --run "$RUN_ID" \
    --supply-factor "$SUPPLY_FACTOR" --temp-factor "$TEMP_FACTOR"
