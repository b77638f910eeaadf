# Trim table from bit steps

# The trim cell between two branches on the trim bench's deck, with codes 0 to 8 and the five
# upper bits alone, each held two periods, and code 255 as a check. The table takes each code's
# delay as that of its three lower bits plus the upper bits' own steps, and the sum's error at
# code 255 against its measured delay goes into the run folder's check file.
TRIM_CODES=(0 1 2 3 4 5 6 7 8 16 32 64 128 255)

# Write and run the deck in a folder at a period in ps
trim_table_run() {
    local dir=$1 period=$2 slots=${#TRIM_CODES[@]} bit line slot level previous
    mkdir -p "$dir"
    {
        echo "* trim table"
        echo ".param period=${period}p hold=$(awk -v p="$period" 'BEGIN { printf "%.6g", 2 * p }')p codes=$slots warm=6 step=$(awk -v p="$period" 'BEGIN { printf "%.6g", p / 400 }')p"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $ROOT/bench/trim.sp"
        for bit in 0 1 2 3 4 5 6 7; do
            line="Vt$bit t$bit 0 pwl(0 0"
            previous=0
            for (( slot = 1; slot < slots; slot++ )); do
                level=$(( (TRIM_CODES[slot] >> bit) & 1 ))
                (( level == previous )) && continue
                line+=" {sched+$slot*hold} {$previous*vdd} {sched+$slot*hold+edge} {$level*vdd}"
                previous=$level
            done
            echo "$line)"
        done
        echo ".end"
    } > "$dir/trim.sp"
    (cd "$dir" && ngspice -b trim.sp > run.log 2>&1) || { echo "ngspice exited non-zero" > "$dir/failed"; return 1; }
    grep -q "^trim_run = done" "$dir/run.log" || { echo "the run did not reach its end" > "$dir/failed"; return 1; }
}

# Write the table of codes 0 to 255 from the run in a folder, with a stamp line on top
trim_table_write() {
    local dir=$1 period=$2 out=$3 stamp=$4 sched hold delay0
    sched=$(awk -v p="$period" 'BEGIN { printf "%.6g", (100 + 5.9 * p) * 1e-12 }')
    hold=$(awk -v p="$period" 'BEGIN { printf "%.6g", 2 * p * 1e-12 }')
    "$MEAS" steps "$dir/trim.dat" --outputs 'v(ref)' --input 'v(tap0)' --period "$period" --start "$sched" \
        --hold "$hold" --codes ${#TRIM_CODES[@]} --vdd "$VDD" > "$dir/steps.txt" 2> "$dir/steps.err" || return 1
    "$MEAS" delay "$dir/trim.dat" 'v(tap0)' 'v(ref)' --vdd "$VDD" --from 0 --to "$sched" > "$dir/delay0.txt" \
        2>> "$dir/steps.err" || return 1
    delay0=$(awk '$1 == "delay_ps" { print $3 }' "$dir/delay0.txt")
    [ -n "$delay0" ] || { echo "no delay at code 0 in $dir/delay0.txt" >> "$dir/steps.err"; return 1; }
    awk -v d="$delay0" -v codes="${TRIM_CODES[*]}" -v stamp="$stamp" -v check="$dir/check" '
        BEGIN { n = split(codes, code, " "); slot = 1; at[code[1]] = d }
        $1 ~ /^step_[0-9]+_ps$/ { d += $3; at[code[++slot]] = d }
        END {
            if (slot != n) exit 1
            print stamp
            print "# delay from the tap to the detector input, ps: codes 0 to 8 and the upper bits"
            print "# measured alone, the other codes summed from them (bench/trim_table.sh)"
            print "code delay_ps"
            for (c = 0; c < 256; c++) {
                v = at[c % 8]
                for (k = 3; k < 8; k++) if (int(c / 2 ^ k) % 2) v += at[2 ^ k] - at[0]
                print c, sprintf("%.4f", v)
                if (c == 255) printf "code 255: summed %.4f ps, measured %.4f ps, error %.4f ps\n", v, at[255], v - at[255] > check
            }
        }' "$dir/steps.txt" > "$out" || { echo "the steps of $dir/steps.txt do not match the codes" >> "$dir/steps.err"; return 1; }
}
