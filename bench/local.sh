#!/bin/bash
# Local corner set-up
# Source this from a bench script. Under signoff run, SIGNOFF_HEADER and SIGNOFF_NETLIST are set
# and nothing here runs. Outside it, a header and a cell netlist like signoff's are written into
# SIGNOFF_DIR for the corner in CORNER (tt, ss or ff) and the temperature in TEMP.

if [ -z "${SIGNOFF_HEADER:-}" ]; then
    : "${PDK_ROOT:?PDK_ROOT is not set}"
    ROOT=${ROOT:-$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)}
    CORNER=${CORNER:-tt}
    case $CORNER in
        tt) process=TT; vdd=0.70;  temp=25;  rscale=1.0; cscale=1.0 ;;
        ss) process=SS; vdd=0.665; temp=125; rscale=1.2; cscale=1.2 ;;
        ff) process=FF; vdd=0.735; temp=-40; rscale=0.8; cscale=0.8 ;;
        *) echo "local.sh: unknown corner '$CORNER' (tt, ss or ff)" >&2; exit 2 ;;
    esac
    temp=${TEMP:-$temp}
    wscale=${WSCALE:-1}
    SIGNOFF_DIR=${SIGNOFF_DIR:-$ROOT/build/run/$(basename "$0" .sh)_${CORNER}_${temp}}
    mkdir -p "$SIGNOFF_DIR"
    model=$PDK_ROOT/asap7/models/ngspice/7nm_$process.pm
    [ -f "$model" ] || { echo "local.sh: model file $model is missing" >&2; exit 2; }
    cat > "$SIGNOFF_DIR/header.spice" <<HDR
* $CORNER temp=$temp (local run)
.include $model
.option seed=1
.temp $temp
.param vdd=$vdd
.param rscale=$rscale
.param cscale=$cscale
.param wscale=$wscale
HDR
    # leaf cells, as the configuration lists them
    cells=${CELLS:-$(sed -n 's/^cells *= *\[\(.*\)\]/\1/p' "$ROOT/signoff/jesspinedll.toml" | tr -d '",')}
    [ -n "$cells" ] || { echo "local.sh: no [library] cells in signoff/jesspinedll.toml" >&2; exit 2; }
    : > "$SIGNOFF_DIR/cells.spice"
    [ "$cells" = none ] && cells=""
    for cell in $cells; do
        [ -f "$ROOT/spice/$cell.sp" ] || { echo "local.sh: spice/$cell.sp is missing" >&2; exit 2; }
        cat "$ROOT/spice/$cell.sp" >> "$SIGNOFF_DIR/cells.spice"
    done
    printf 'osdi %s\nset num_threads=1\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > "$SIGNOFF_DIR/.spiceinit"
    export SIGNOFF_DIR SIGNOFF_HEADER=$SIGNOFF_DIR/header.spice SIGNOFF_NETLIST=$SIGNOFF_DIR/cells.spice
    export SIGNOFF_CORNER=$CORNER SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp
    export SIGNOFF_RSCALE=$rscale SIGNOFF_CSCALE=$cscale SIGNOFF_WSCALE=$wscale
    export SPICE_USERINIT_DIR=$SIGNOFF_DIR
fi
ROOT=${ROOT:-$(pwd)}
