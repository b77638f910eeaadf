#!/bin/bash
# Lock bench
set -euo pipefail
shopt -s inherit_errexit
here=$(cd "$(dirname "$0")" && pwd)
ROOT=$(cd "$here/.." && pwd)
source "$here/local.sh"

freq_ghz=${FREQ_GHZ:-4.8}
settle_cycles=${SETTLE_CYCLES:-110}
window_cycles=20
meas=$ROOT/build/bin/meas
parents=${PARENTS:-"$ROOT/spice/dll_line.sp $ROOT/spice/dll_core.sp"}
vdd=$SIGNOFF_VDD
period_ps=$(awk -v f="$freq_ghz" 'BEGIN { printf "%.4f", 1000 / f }')
vslow=0.30
log=$SIGNOFF_DIR/lock.log
rm -f "$SIGNOFF_DIR"/band*_hold.* "$SIGNOFF_DIR"/band*_slow.* "$SIGNOFF_DIR"/lock.*
: > "$log"

[ -x "$meas" ] || { echo "lock: $meas is missing (make meas)" >&2; exit 2; }
for file in $parents; do
    [ -f "$file" ] || { echo "lock: $file is missing" >&2; exit 2; }
done
say() { echo "lock: $*" >&2; echo "$*" >> "$log"; }

# Write one deck of the whole core
write_deck() {
    local name=$1 band=$2 vctrl0=$3 hold=$4 t_en=$5 t_stop=$6 avg_from=$7
    local bits="" k
    for k in 0 1 2 3; do
        if (( (band >> k) & 1 )); then bits+="rb$k b$k vdd 1k"$'\n'; else bits+="rb$k b$k 0 1k"$'\n'; fi
    done
    {
        echo "* lock bench $name"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        for file in $parents; do echo ".include $file"; done
        cat <<DECK
.param period=${period_ps}p
vdd vdd 0 {vdd}
vaux vdd_aux 0 {vdd}

* forwarded clock through a 50 ohm source with 20 ps edges
vckp srcp 0 pulse(0 {vdd} 0 20p 20p {period/2-20p} {period})
vckn srcn 0 pulse({vdd} 0 0 20p 20p {period/2-20p} {period})
rckp srcp ckin_p 50
rckn srcn ckin_n 50

* register outputs through 1 kohm
vhold hold_s 0 {$hold*vdd}
rhold hold_s hold 1k
ven en_s 0 pwl(0 0 ${t_en}n 0 $(awk -v t="$t_en" 'BEGIN { print t + 0.02 }')n {vdd})
ren en_s en 1k
vrst rstb_s 0 pwl(0 0 100p 0 120p {vdd})
rrst rstb_s rstb 1k
${bits}
xcore ckin_p ckin_n hold en rstb b0 b1 b2 b3 vctrl clk_lg
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 el win_lo win_hi vdd vdd_aux 0 dll_core

* logic inputs
cs0 s0 0 0.2f
cs1 s1 0 0.2f
cs2 s2 0 0.2f
cs3 s3 0 0.2f
cs4 s4 0 0.2f
cs5 s5 0 0.2f
cs6 s6 0 0.2f
cs7 s7 0 0.2f
cs8 s8 0 0.2f
cel el 0 0.2f
cwl win_lo 0 0.2f
cwh win_hi 0 0.2f
cclk clk_lg 0 0.5f

.ic v(vctrl)=$vctrl0
.option klu rshunt=1e10
* The analysis runs from the control block alone: a .tran line as well would run it twice in batch mode.
.control
set wr_singlescale
set wr_vecnames
tran 1p ${t_stop}n 0 1p
meas tran vctrl_avg avg v(vctrl) from=${avg_from}n to=${t_stop}n
wrdata $name.dat v(xcore.tap0) v(xcore.tap1) v(xcore.tap2) v(xcore.tap3) v(xcore.tap4) v(xcore.tap5) v(xcore.tap6) v(xcore.tap7) v(xcore.rep8) v(vctrl) i(vdd)
rusage time totiter traniter tranpoints trancuts
echo "run complete"
.endc
.end
DECK
    } > "$SIGNOFF_DIR/$name.sp"
}

# Write a line deck for the band search: input buffer, line, drivers, branches, bias with hold
write_line_deck() {
    local name=$1 band=$2 vctrl0=$3 hold=$4 t_stop=$5 avg_from=$6
    local k phase branch
    {
        echo "* lock bench band search $name"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $ROOT/spice/dll_line.sp"
        cat <<DECK
.param period=${period_ps}p
vdd vdd 0 {vdd}

* forwarded clock through a 50 ohm source with 20 ps edges
vckp srcp 0 pulse(0 {vdd} 0 20p 20p {period/2-20p} {period})
vckn srcn 0 pulse({vdd} 0 0 20p 20p {period/2-20p} {period})
rckp srcp ckin_p 50
rckn srcn ckin_n 50
vhold hold_s 0 {$hold*vdd}
rhold hold_s hold 1k
DECK
        for k in 0 1 2 3; do
            if (( (band >> k) & 1 )); then echo "rb$k b$k vdd 1k"; else echo "rb$k b$k 0 1k"; fi
        done
        cat <<DECK

xrx ckin_p ckin_n ck_p ck_n vdd 0 dll_rx
xline ck_p ck_n ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n
+ ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n ph8_p ph8_n vbn vbp b0 b1 b2 b3 vdd 0 dll_line
xbias vctrl hold ibias vbn vbp vdd 0 dll_bias
cloop vctrl 0 {0.5p*cscale}
cdiv ck_p 0 1f
DECK
        # Drive four loaded branches from every phase, as in the core
        for phase in 0 1 2 3 4 5 6 7 8; do
            echo "xdrv$phase ph${phase}_p ph${phase}_n sp$phase vdd 0 dll_drv"
            for branch in a b c d; do
                echo "xbr$phase$branch sp$phase t$phase$branch vdd 0 dll_branch"
                echo "xld$phase${branch}1 t$phase$branch vdd 0 dll_load"
                echo "xld$phase${branch}2 t$phase$branch vdd 0 dll_load"
            done
        done
        cat <<DECK

.ic v(vctrl)=$vctrl0
.option klu rshunt=1e10
* The analysis runs from the control block alone: a .tran line as well would run it twice in batch mode.
.control
set wr_singlescale
set wr_vecnames
tran 1p ${t_stop}n 0 1p
meas tran vctrl_avg avg v(vctrl) from=${avg_from}n to=${t_stop}n
wrdata $name.dat v(t0a) v(t4a) v(t8a) v(vctrl)
rusage time totiter traniter tranpoints trancuts
echo "run complete"
.endc
.end
DECK
    } > "$SIGNOFF_DIR/$name.sp"
}

# Run one deck and check that it reached its end
run_deck() {
    local name=$1
    (cd "$SIGNOFF_DIR" && ngspice -b "$name.sp" > "$name.log" 2>&1) || { say "ngspice failed on $name (see $SIGNOFF_DIR/$name.log)"; exit 1; }
    grep -q "^run complete" "$SIGNOFF_DIR/$name.log" || { say "$name did not reach its end (see $name.log)"; exit 1; }
    [ -s "$SIGNOFF_DIR/$name.dat" ] || { say "$name wrote no data"; exit 1; }
}

# Read a figure from meas output
figure() {
    awk -v key="$1" '$1 == key && $2 == "=" { print $3; found = 1 } END { if (!found) exit 1 }'
}

# Measure ph0 to ph8 over one edge, through ph4 so that each half is below a period
line_delay() {
    local file=$1 ph0=$2 ph4=$3 ph8=$4 from=$5 to=$6 first second
    first=$("$meas" delay "$file" "$ph0" "$ph4" --vdd "$vdd" --from "${from}e-9" --to "${to}e-9" | figure delay_ps) || return 3
    second=$("$meas" delay "$file" "$ph4" "$ph8" --vdd "$vdd" --from "${from}e-9" --to "${to}e-9" | figure delay_ps) || return 3
    awk -v a="$first" -v b="$second" 'BEGIN { printf "%.3f", a + b }'
}

# Delay of a band at a vctrl, or at the hold level as the band search sees it
band_delay() {
    local band=$1 vctrl0=$2 hold=$3 name=band$1_$4
    write_line_deck "$name" "$band" "$vctrl0" "$hold" 1.2 0.6
    run_deck "$name" || return 1
    line_delay "$SIGNOFF_DIR/$name.dat" "v(t0a)" "v(t4a)" "v(t8a)" 0.6 1.2
}

# Search the bands like the calibration logic
say "corner $SIGNOFF_CORNER, ${SIGNOFF_TEMP} C, input ${freq_ghz} GHz (period ${period_ps} ps)"
vhold_guess=$(awk -v v="$vdd" 'BEGIN { print 0.6 * v }')
low=0
high=15
band=0
while (( low <= high )); do
    mid=$(( (low + high) / 2 ))
    # A slow band can swallow the input's pulses at 4.8 GHz, so that no edge reaches ph4. It is
    # taken as too slow, which is what it is.
    status=0
    delay=$(band_delay "$mid" "$vhold_guess" 1 hold) || status=$?
    if (( status == 3 )); then
        say "band $mid at hold: no edge reaches ph8, too slow"
        high=$(( mid - 1 ))
        continue
    elif (( status != 0 )); then
        say "band $mid at hold: the run failed"
        exit 1
    fi
    say "band $mid at hold: ph0 to ph8 ${delay} ps"
    if awk -v d="$delay" -v t="$period_ps" 'BEGIN { exit !(d < t) }'; then
        band=$mid
        low=$(( mid + 1 ))
    else
        high=$(( mid - 1 ))
    fi
done
[ -f "$SIGNOFF_DIR/band${band}_hold.log" ] || delay=$(band_delay "$band" "$vhold_guess" 1 hold)
delay_hold=$(line_delay "$SIGNOFF_DIR/band${band}_hold.dat" "v(t0a)" "v(t4a)" "v(t8a)" 0.6 1.2)
vhold=$(awk '$1 == "vctrl_avg" && $2 == "=" { print $3; exit }' "$SIGNOFF_DIR/band${band}_hold.log")
[ -n "$vhold" ] || { say "no hold level in band${band}_hold.log"; exit 1; }
say "band $band chosen, hold level ${vhold} V, delay ${delay_hold} ps"

# Find the delay at the slow end of the control window
delay_slow=$(band_delay "$band" "$vslow" 0 slow)
say "band $band at ${vslow} V: ph0 to ph8 ${delay_slow} ps"

# Preset vctrl 30 ps from lock, on the fast side where the band allows
# The stage current, and so the inverse delay, is closer to linear in vctrl than the delay.
vctrl0=$(awk -v dh="$delay_hold" -v ds="$delay_slow" -v vh="$vhold" -v vs="$vslow" -v t="$period_ps" 'BEGIN {
    target = (dh <= t - 30) ? t - 30 : t + 30
    v = vs + (1 / target - 1 / ds) / (1 / dh - 1 / ds) * (vh - vs)
    if (v < vs) v = vs
    if (v > vh) v = vh
    printf "%.4f", v
}')
say "vctrl preset ${vctrl0} V"

# Close the loop from the preset
t_en=1.0
t_stop=$(awk -v te="$t_en" -v n="$((settle_cycles + window_cycles))" -v p="$period_ps" 'BEGIN { printf "%.3f", te + n * p / 1000 }')
write_deck lock "$band" "$vctrl0" 0 "$t_en" "$t_stop" "$t_en"
run_deck lock
start_delay=$(line_delay "$SIGNOFF_DIR/lock.dat" "v(xcore.tap0)" "v(xcore.tap4)" "v(xcore.rep8)" 0.4 "$t_en")
say "start: ph0 to ph8 ${start_delay} ps, error $(awk -v d="$start_delay" -v t="$period_ps" 'BEGIN { printf "%.2f", d - t }') ps"

# Judge the last cycles
phases="v(xcore.tap0),v(xcore.tap1),v(xcore.tap2),v(xcore.tap3),v(xcore.tap4),v(xcore.tap5),v(xcore.tap6),v(xcore.tap7),v(xcore.rep8)"
"$meas" lock "$SIGNOFF_DIR/lock.dat" --period "$period_ps" --phases "$phases" --cycles "$window_cycles" \
    --vdd "$vdd" > "$SIGNOFF_DIR/lock.meas"
cat "$SIGNOFF_DIR/lock.meas" >> "$log"
"$meas" power "$SIGNOFF_DIR/lock.dat" "i(vdd)" --vdd "$vdd" \
    --from "$(awk -v t="$t_stop" -v n="$window_cycles" -v p="$period_ps" 'BEGIN { printf "%.6e", t * 1e-9 - n * p * 1e-12 }')" \
    --to "${t_stop}e-9" > "$SIGNOFF_DIR/power.meas"
cat "$SIGNOFF_DIR/power.meas" >> "$log"
say "ph7 to ph0 at the far tap: $(figure ph7_ph0_ps < "$SIGNOFF_DIR/lock.meas") ps (nominal $(awk -v t="$period_ps" 'BEGIN { print t / 8 }') ps)"

echo "locked = $(figure locked < "$SIGNOFF_DIR/lock.meas")"
echo "phase_err_ps = $(figure phase_err_ps < "$SIGNOFF_DIR/lock.meas")"
echo "power_mw = $(figure power_mw < "$SIGNOFF_DIR/power.meas")"
