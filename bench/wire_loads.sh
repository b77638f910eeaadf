#!/bin/bash
# Doubled wire loads study
set -uo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
CONFIG=signoff/jesspinedll.toml
LIMITS=signoff/jesspinedll.limits.toml
DOC=doc/wire-loads.md
BEGIN_MARK='<!-- figures: written by bench/wire_loads.sh, do not edit by hand -->'
END_MARK='<!-- end of figures -->'

usage() {
    cat >&2 <<'EOF'
usage: bash bench/wire_loads.sh run [BENCH ...]     run benches at wscale = 2 into build/wires
       bash bench/wire_loads.sh write BASE [NAME]   write the figures into doc/wire-loads.md,
                                                    with 1x from BASE (a signoff run's folder),
                                                    named NAME in the table (default: BASE)
JOBS (default 3) sets how many signoff sims run at once, CORNERS (default "tt ss ff") the corners.
EOF
    exit 2
}
fail() { echo "wire_loads: $*" >&2; exit 1; }

cd "$ROOT" || fail "cannot enter $ROOT"
[ $# -ge 1 ] || usage
JOBS=${JOBS:-3}
CORNERS=${CORNERS:-tt ss ff}
[[ $JOBS =~ ^[1-9][0-9]*$ ]] || fail "JOBS must be a positive count, not '$JOBS'"
OUT=$ROOT/build/wires

# Benches of the configuration that simulate circuits
analog_benches() {
    awk '/^\[\[bench\]\]/ { inbench = 1; name = ""; next }
         /^\[/ { inbench = 0 }
         inbench && /^name *=/ { gsub(/.*= *"|".*/, ""); name = $0 }
         inbench && /^no_corners *=/ { skip[name] = 1 }
         inbench && /^command *=/ { order[++n] = name }
         END { for (k = 1; k <= n; k++) if (!skip[order[k]]) print order[k] }' "$CONFIG"
}

# Run one bench at one corner at wscale = 2
run_one() {
    local bench=$1 corner=$2 folder=$OUT/${1}_$2 status
    echo "wire_loads: $bench at $corner, wscale 2, in $folder" >&2
    /usr/bin/time -f "cpu %U s user, %S s system, %e s wall" -o "$folder.time" \
        signoff sim "$CONFIG" "$bench" --corner "$corner" --at wscale=2 -j 1 --out "$folder" \
        > "$folder.out" 2>&1
    status=$?
    echo "status = $status" >> "$folder.time"
    (( status == 0 )) || echo "wire_loads: $bench at $corner ended with status $status (see $folder.out)" >&2
    return 0
}

run_benches() {
    local known bench
    known=$(analog_benches)
    [ -n "$known" ] || fail "found no analog bench in $CONFIG"
    if [ $# -eq 0 ]; then
        set -- $known
    fi
    for bench in "$@"; do
        grep -qx "$bench" <<< "$known" || fail "'$bench' is not an analog bench of $CONFIG (known: $(echo $known))"
    done
    mkdir -p "$OUT"
    export -f run_one
    export CONFIG OUT
    for bench in "$@"; do
        for corner in $CORNERS; do echo "$bench $corner"; done
    done | xargs -P "$JOBS" -n 2 bash -c 'run_one "$0" "$1"'
    echo "wire_loads: runs are in $OUT; write the figures with 'bash bench/wire_loads.sh write BASE'" >&2
}

# Rows with their limits, from the locked file and the project's own rows
row_limits() {
    awk '/^\[\[spec\]\]/ { flush(); inspec = 1; next }
         /^\[/ { flush(); inspec = 0 }
         inspec && /^name *=/ { v = $0; gsub(/.*= *"|".*/, "", v); name = v }
         inspec && /^min *=/ { v = $0; sub(/.*= */, "", v); bound = "at least " v; sense = "min"; limit = v }
         inspec && /^max *=/ { v = $0; sub(/.*= */, "", v); bound = "at most " v; sense = "max"; limit = v }
         inspec && /^unit *=/ { v = $0; gsub(/.*= *"|".*/, "", v); unit = v }
         inspec && /^figure *=/ { v = $0; gsub(/.*= *"|".*/, "", v); figure = v }
         inspec && /^stretch *= *true/ { stretch = 1 }
         function flush() {
             if (name != "") print name "|" sense "|" limit "|" bound "|" unit "|" (stretch ? "stretch" : "") "|" figure
             name = ""; sense = ""; limit = ""; bound = ""; unit = ""; stretch = 0; figure = ""
         }
         END { flush() }' "$LIMITS" "$CONFIG"
}

# Name a run folder from the project's root
relative() {
    case $1 in
        "$ROOT"/*) echo "${1#"$ROOT"/}" ;;
        *) echo "$1" ;;
    esac
}

# Collect figures of the 2x runs and the 1x base, then write the table
write_doc() {
    local base=$1 name=${2:-$1} values figures
    [ -f "$base/spec/values.csv" ] || fail "$base/spec/values.csv is missing (give the folder of a signoff run)"
    [ -f "$DOC" ] || fail "$DOC is missing"
    grep -qxF "$BEGIN_MARK" "$DOC" && grep -qxF "$END_MARK" "$DOC" ||
        fail "$DOC lacks the marker lines around its figures"
    values=$(mktemp) figures=$(mktemp)
    trap 'rm -f "$values" "$figures"' RETURN

    # Tag every figure with its scale and run
    tail -n +2 "$base/spec/values.csv" | sed "s|^|1x,$name,|" > "$values"
    local file count=0
    for file in "$OUT"/*/spec/values.csv; do
        [ -f "$file" ] || continue
        tail -n +2 "$file" | sed "s|^|2x,$(relative "${file%/spec/values.csv}"),|" >> "$values"
        count=$((count + 1))
    done
    (( count > 0 )) || fail "no 2x run under $OUT (run 'bash bench/wire_loads.sh run' first)"

    # Add each 2x run's own figures from signoff's summary lines, oldest file first, since
    # values.csv leaves out a row when any of its runs failed. A failed run reads "failed".
    local outs
    outs=$(ls -tr "$OUT"/*.out 2>/dev/null) || true
    if [ -n "$outs" ]; then
        row_limits | awk -F'|' '{ print $7 "|" $1 }' > "$figures"
        # shellcheck disable=SC2086
        awk -v rows="$figures" -v root="$ROOT" '
            BEGIN { while ((getline line < rows) > 0) { split(line, f, "|"); split(f[1], g, "."); n = ++count[g[1]]; row[g[1], n] = f[2]; name[g[1], n] = g[2] } }
            FNR == 1 { run = FILENAME; sub(/\.out$/, "", run); sub("^" root "/", "", run) }
            /^[a-z_]+ [a-z]+( [a-z_]+=[-0-9.]+)*: / {
                head = $0; sub(/: .*/, "", head); rest = substr($0, length(head) + 3)
                n = split(head, words, " "); bench = words[1]; where = words[2]
                for (k = 3; k <= n; k++) if (words[k] !~ /^wscale=/) { sub(/\.0$/, "", words[k]); where = where " " words[k] }
                if (!(bench in count)) next
                failed = (rest ~ /^the command of bench/ || rest !~ /=/)
                delete pair
                if (!failed) {
                    m = split(rest, items, ", ")
                    for (k = 1; k <= m; k++) if (split(items[k], kv, "=") == 2) pair[kv[1]] = kv[2]
                }
                for (k = 1; k <= count[bench]; k++) {
                    if (failed) value = "failed"
                    else if (name[bench, k] in pair) value = pair[name[bench, k]]
                    else continue
                    print "2x," run "," row[bench, k] "," where "," value
                }
            }' $outs >> "$values"
    fi
    grep -q ',,' "$values" && echo "wire_loads: some figures are empty (runs that gave none are written as such)" >&2

    row_limits | awk -F'|' -v values="$values" '
        BEGIN {
            FS = "|"
            while ((getline line < values) > 0) {
                split(line, f, ",")
                scale = f[1]; run = f[2]; row = f[3]; where = f[4]; value = f[5]
                # A row that asks for doubled loads is a 2x figure, whichever run gave it
                if (where ~ /wscale=2/) scale = "2x"
                gsub(/ *wscale=2(\.0)?/, "", where)
                gsub(/\.0 /, " ", where); sub(/\.0$/, "", where)
                key = row SUBSEP where
                if (!(key in seen)) { seen[key] = 1; places[row] = places[row] (places[row] == "" ? "" : "\t") where }
                figure[scale, key] = value; origin[scale, key] = run
            }
        }
        function shown(v) { return v == "failed" ? "run failed" : v " (" margin(v) ")" }
        function margin(v) {
            if (v == "") return "no figure"
            if (v == "failed") return "run failed"
            return sprintf("%+.3g", sense == "max" ? limit - v : v - limit)
        }
        {
            name = $1; sense = $2; limit = $3; bound = $4; unit = $5; stretch = $6
            if (!(name in places)) { print "| " name " | " bound " " unit " | not run | | | | |"; next }
            n = split(places[name], spots, "\t")
            for (k = 1; k <= n; k++) {
                key = name SUBSEP spots[k]
                # Test membership before reading, since reading an element creates it
                has_one = (("1x", key) in figure); has_two = (("2x", key) in figure)
                one = has_one ? figure["1x", key] : ""; two = has_two ? figure["2x", key] : ""
                print "| " name (stretch ? " (stretch)" : "") " | " bound " " unit " | " spots[k] " | " \
                    (has_one ? shown(one) : "not in the base run") " | " \
                    (has_two ? shown(two) : "not run") " | " \
                    (("1x", key) in origin ? origin["1x", key] : "") " | " \
                    (("2x", key) in origin ? origin["2x", key] : "") " |"
            }
        }' > "$figures" || fail "could not join the figures with the rows' limits"
    [ -s "$figures" ] || fail "no row of the configuration was found"

    # Replace the text between the markers, keeping the rest of the document
    {
        echo "| row | limit | where | 1x figure (margin) | 2x figure (margin) | 1x run | 2x run |"
        echo "|---|---|---|---|---|---|---|"
        cat "$figures"
    } > "$figures.table"
    awk -v begin="$BEGIN_MARK" -v end="$END_MARK" -v table="$figures.table" '
        $0 == begin { print; while ((getline line < table) > 0) print line; skipping = 1; next }
        $0 == end { skipping = 0 }
        !skipping { print }' "$DOC" > "$DOC.new" && mv "$DOC.new" "$DOC"
    rm -f "$figures.table"
    echo "wire_loads: wrote $(wc -l < "$figures") rows into $DOC" >&2
}

case $1 in
    run) shift; run_benches "$@" ;;
    write) [ $# -eq 2 ] || [ $# -eq 3 ] || usage; write_doc "$2" "${3:-}" ;;
    -h|--help) usage ;;
    *) echo "wire_loads: unknown command '$1'" >&2; usage ;;
esac
