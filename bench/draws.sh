# Threshold offset draws, sourced by the mismatch benches

DRAW_SIGMA=${DRAW_SIGMA:-0.01}

# Add a draw to every transistor instance of a netlist
# A trailing comment is dropped first, and the draw goes after the last continuation line.
add_draws() {
    awk -v sigma="$DRAW_SIGMA" '
        function flush() { if (held != "") print held " delvtrand={agauss(0," sigma ",1)}"; held = "" }
        /^\+/ && held != "" { sub(/[ \t]*\$.*$/, ""); held = held "\n" $0; next }
        { flush() }
        /^[Nn]/ { line = $0; sub(/[ \t]*\$.*$/, "", line); held = line; next }
        { print }
        END { flush() }' "$1"
}

# Write a drawn copy of each netlist into a folder and check that every transistor got its draw
# Prints the number of transistor lines, and fails on a file that is missing or a draw that is not.
draw_copies() {
    local folder=$1 file copy devices=0 draws=0 lines drawn
    shift
    mkdir -p "$folder" || return 1
    for file in "$@"; do
        [ -f "$file" ] || { echo "draws: $file is missing" >&2; return 1; }
        copy=$folder/$(basename "$file")
        add_draws "$file" > "$copy" || { echo "draws: cannot write $copy" >&2; return 1; }
        lines=$(grep -c '^[Nn]' "$file" || true)
        drawn=$(grep -c 'delvtrand={agauss' "$copy" || true)
        if [ "$lines" != "$drawn" ]; then
            echo "draws: $drawn draws for $lines transistor lines in $file" >&2
            return 1
        fi
        devices=$((devices + lines))
        draws=$((draws + drawn))
    done
    (( devices > 0 )) || { echo "draws: no transistor line in $*" >&2; return 1; }
    echo "$devices"
}
