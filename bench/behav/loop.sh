#!/bin/bash
# Behavioural loop
# Runs the lock bench with the blocks named in BEHAV_CELLS taken from the behavioural stand-ins
# and every other block from spice/. It feeds no row.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
ROOT=$(cd "$here/../.." && pwd)
all="dll_rx dll_stage dll_drv dll_branch dll_load dll_pfd dll_cp dll_bias dll_div8 dll_sample"
behav=${BEHAV_CELLS-$all}
tag=${TAG:-$(echo "${behav:-none}" | tr ' ' '_' | sed 's/dll_//g')}
export SIGNOFF_DIR=$ROOT/build/run/behav/$tag
mkdir -p "$SIGNOFF_DIR"
export CELLS=$(for cell in $all; do case " $behav " in *" $cell "*) ;; *) echo "$cell" ;; esac; done | tr '\n' ' ')
[ -n "${CELLS// }" ] || export CELLS=none
source "$ROOT/bench/local.sh"

# Merge stand-ins and transistor cells
library=$SIGNOFF_DIR/library.spice
grep -E '^\.model' "$here/dll_behav.sp" > "$library"
for cell in $behav; do
    awk -v c="$cell" '$1 == ".subckt" && $2 == c { on = 1 } on { print } on && $1 == ".ends" { on = 0 }' "$here/dll_behav.sp" >> "$library"
done
cat "$SIGNOFF_NETLIST" >> "$library"
if [ -f "$ROOT/spice/dll_line.sp" ]; then
    export PARENTS="$ROOT/spice/dll_line.sp $ROOT/spice/dll_core.sp"
else
    awk '$1 == ".subckt" && $2 == "dll_line" { on = 1 } on { print } on && $1 == ".ends" { on = 0 }' "$here/dll_behav.sp" >> "$library"
    export PARENTS="$ROOT/spice/dll_core.sp"
fi
export SIGNOFF_NETLIST=$library
echo "behavioural: ${behav:-none}; transistors: ${CELLS}" >&2
exec "$ROOT/bench/lock.sh"
