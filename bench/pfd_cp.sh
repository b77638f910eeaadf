#!/bin/bash
# PFD and pump design bench

set -u

ROOT=$(cd "$(dirname "$0")/.." && pwd)
export ROOT

# Corner set-up comes from signoff sim
if [ -z "${SIGNOFF_HEADER:-}" ] || [ -z "${SIGNOFF_DIR:-}" ]; then
    echo "pfd_cp: run it through signoff: signoff sim signoff/jesspinedll.toml pfd_cp --corner tt (or make pfd_cp CORNER=tt)" >&2
    exit 2
fi
[ $# -eq 0 ] || { echo "pfd_cp: takes no arguments; set the corner with signoff sim --corner and --at temp=T" >&2; exit 2; }
command -v ngspice > /dev/null || { echo "pfd_cp: ngspice is not on the PATH" >&2; exit 1; }
cd "$SIGNOFF_DIR" || { echo "pfd_cp: cannot enter $SIGNOFF_DIR" >&2; exit 1; }
echo "pfd_cp: corner $SIGNOFF_CORNER, $SIGNOFF_TEMP C, vdd $SIGNOFF_VDD V, in $SIGNOFF_DIR"

fail() {
    echo "pfd_cp: $*" >&2
    exit 1
}

calc() {
    awk "BEGIN { printf \"%.6g\", ($1) }"
}

magnitude() {
    calc "($1) < 0 ? -($1) : ($1)"
}

larger() {
    calc "($1) > ($2) ? ($1) : ($2)"
}

# pick whichever of two signed values is farther from zero
wider() {
    calc "($1)^2 > ($2)^2 ? ($1) : ($2)"
}

# write one wrapper deck: name period offset vstart cycles measured
write_deck() {
    cat > "$1.sp" <<EOF
* pfd_cp $1
.param period=$2 offset=$3 vstart=$4 cycles=$5 measured=$6
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/bench/pfd_cp.sp
.end
EOF
}

run_deck() {
    ngspice -b "$1.sp" > "$1.log" 2>&1
    echo $? > "$1.rc"
}

# read one result from a log, and stop the bench if it is missing
result() {
    local value
    value=$(awk -v key="$2" '$1 == key && $2 == "=" { print $3; exit }' "$1.log")
    [ -n "$value" ] || fail "$1: no result '$2' (see $SIGNOFF_DIR/$1.log)"
    echo "$value"
}

check_run() {
    [ "$(cat "$1.rc")" = 0 ] || fail "$1: ngspice exited with $(cat "$1.rc") (see $SIGNOFF_DIR/$1.log)"
    if grep -q -i "aborted\|timestep too small" "$1.log"; then
        fail "$1: simulation did not finish (see $SIGNOFF_DIR/$1.log)"
    fi
}

# cases: name period offset vstart
fast=208.333p
slow=416.667p
cases=(
    "gain_m20 $fast -20p 0.35"
    "gain_m10 $fast -10p 0.35"
    "gain_0 $fast 0 0.35"
    "gain_p10 $fast 10p 0.35"
    "gain_p20 $fast 20p 0.35"
    "low_m10 $fast -10p 0.25"
    "low_0 $fast 0 0.25"
    "low_p10 $fast 10p 0.25"
    "high_m10 $fast -10p 0.45"
    "high_0 $fast 0 0.45"
    "high_p10 $fast 10p 0.45"
    "slow_0 $slow 0 0.35"
)
cycles=8
measured=4
slow_cycles=7
slow_measured=3

# write the decks
printf '* pfd_cp dc\n.include %s\n.include %s\n.include %s\n.end\n' \
    "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$ROOT/bench/pfd_cp_dc.sp" > dc.sp
for entry in "${cases[@]}"; do
    set -- $entry
    if [ "$2" = "$slow" ]; then
        write_deck "$1" "$2" "$3" "$4" $slow_cycles $slow_measured
    else
        write_deck "$1" "$2" "$3" "$4" $cycles $measured
    fi
done

# run the pump's dc deck
echo "pfd_cp: dc currents and offsets"
run_deck dc
check_run dc

# run the transients, two at a time
for entry in "${cases[@]}"; do
    set -- $entry
    while [ "$(jobs -rp | wc -l)" -ge 2 ]; do
        wait -n
    done
    echo "pfd_cp: transient $1 (period $2, offset $3, vctrl $4)"
    run_deck "$1" &
done
wait
for entry in "${cases[@]}"; do
    set -- $entry
    check_run "$1"
done
echo "pfd_cp: all runs finished"

vdd=$SIGNOFF_VDD

# report pump currents and amplifier offsets at three levels
for level in 0.25 0.35 0.45; do
    tag=${level/./p}
    for key in up_current_ua dn_current_ua idle_offset_mv replica_offset_mv; do
        value=$(awk -v level="v$level" -v key="$key" '$1 == level && $2 == key && $3 == "=" { print $4; exit }' dc.log)
        [ -n "$value" ] || fail "dc: no result '$key' at $level V (see $SIGNOFF_DIR/dc.log)"
        eval "dc_${key}_$tag=$value"
        echo "dc_${key}_$tag = $value"
    done
    eval "up=\$dc_up_current_ua_$tag; dn=\$dc_dn_current_ua_$tag"
    echo "dc_mismatch_pct_$tag = $(calc "100*(($up)-($dn))/($dn)")"
done

# convert each run's charge to coulombs per cycle
for entry in "${cases[@]}"; do
    set -- $entry
    count=$measured
    [ "$2" = "$slow" ] && count=$slow_measured
    eval "q_$1=$(calc "($(result "$1" charge))/$count")"
done

# fit the detector and pump gain at 0.35 V through five offsets
slope="-20e-12*($q_gain_m20) - 10e-12*($q_gain_m10) + 10e-12*($q_gain_p10) + 20e-12*($q_gain_p20)"
icp=$(calc "($slope)/1000e-24")
mean_q=$(calc "(($q_gain_m20)+($q_gain_m10)+($q_gain_0)+($q_gain_p10)+($q_gain_p20))/5")
worst=0
for pair in "m20 -20e-12" "m10 -10e-12" "0 0" "p10 10e-12" "p20 20e-12"; do
    set -- $pair
    eval "q=\$q_gain_$1"
    echo "charge_fc_$1 = $(calc "($q)*1e15")"
    deviation=$(calc "(($q) - ($mean_q) - ($icp)*($2))/(($icp)*20e-12)*100")
    worst=$(larger "$(magnitude "$deviation")" "$worst")
done
echo "icp_ua = $(calc "$icp*1e6")"
echo "gain_nonlinearity_pct = $worst"
echo "gain_sign_ok = $(calc "($icp) > 0 ? 1 : 0")"
echo "vctrl_mean_v_p20 = $(result gain_p20 vctrl_mean)"

# express the zero-offset charge as static error at both ends and the middle of the window
icp_low=$(calc "(($q_low_p10)-($q_low_m10))/20e-12")
icp_high=$(calc "(($q_high_p10)-($q_high_m10))/20e-12")
error_low=$(calc "($q_low_0)/($icp_low)*1e12")
error_mid=$(calc "($q_gain_0)/($icp)*1e12")
error_high=$(calc "($q_high_0)/($icp_high)*1e12")
echo "icp_ua_0p25 = $(calc "($icp_low)*1e6")"
echo "icp_ua_0p45 = $(calc "($icp_high)*1e6")"
echo "static_error_ps_0p25 = $error_low"
echo "static_error_ps_0p35 = $error_mid"
echo "static_error_ps_0p45 = $error_high"
worst=0
for value in $error_low $error_mid $error_high; do
    worst=$(larger "$(magnitude "$value")" "$worst")
done
echo "static_error_worst_ps = $worst"
echo "static_error_ok = $(calc "($worst) <= 0.5 ? 1 : 0")"

# report pulses at zero offset, each the mean of a complementary pair
report_pulses() {
    local deck=$1 prefix=$2
    local up_rise up_fall upb_fall upb_rise dn_rise dn_fall dnb_fall dnb_rise
    up_rise=$(result "$deck" up_rise); up_fall=$(result "$deck" up_fall)
    upb_fall=$(result "$deck" upb_fall); upb_rise=$(result "$deck" upb_rise)
    dn_rise=$(result "$deck" dn_rise); dn_fall=$(result "$deck" dn_fall)
    dnb_fall=$(result "$deck" dnb_fall); dnb_rise=$(result "$deck" dnb_rise)
    pulse_up=$(calc "(($up_fall-$up_rise)+($upb_rise-$upb_fall))/2*1e12")
    pulse_dn=$(calc "(($dn_fall-$dn_rise)+($dnb_rise-$dnb_fall))/2*1e12")
    echo "${prefix}pulse_up_ps = $pulse_up"
    echo "${prefix}pulse_dn_ps = $pulse_dn"
    echo "${prefix}pulse_up_high_ps = $(calc "($up_fall-$up_rise)*1e12")"
    echo "${prefix}pulse_upb_low_ps = $(calc "($upb_rise-$upb_fall)*1e12")"
    echo "${prefix}pulse_dn_high_ps = $(calc "($dn_fall-$dn_rise)*1e12")"
    echo "${prefix}pulse_dnb_low_ps = $(calc "($dnb_rise-$dnb_fall)*1e12")"
    up_skew=$(wider "($up_rise-$upb_fall)*1e12" "($up_fall-$upb_rise)*1e12")
    dn_skew=$(wider "($dn_rise-$dnb_fall)*1e12" "($dn_fall-$dnb_rise)*1e12")
    echo "${prefix}up_pair_skew_ps = $up_skew"
    echo "${prefix}dn_pair_skew_ps = $dn_skew"
    echo "${prefix}up_dn_start_skew_ps = $(calc "(($up_rise+$upb_fall)-($dn_rise+$dnb_fall))/2*1e12")"
}
report_pulses gain_0 ""
in_window="$pulse_up >= 25 && $pulse_up <= 40 && $pulse_dn >= 25 && $pulse_dn <= 40"
echo "pulse_window_ok = $(calc "($in_window) ? 1 : 0")"
report_pulses slow_0 "slow_"
echo "slow_static_error_ps = $(calc "($q_slow_0)/($icp)*1e12")"

# check the enable: nothing before the opening en_ck edge, then pulses on the first edges
t_open=$(result gain_0 t_open)
up_before=$(result gain_0 up_before_open)
dn_before=$(result gain_0 dn_before_open)
t_up=$(result gain_0 t_first_up)
t_dn=$(result gain_0 t_first_dn)
t_ref=$(result gain_0 t_first_ref)
t_fb=$(result gain_0 t_first_fb)
echo "up_before_open_mv = $(calc "($up_before)*1000")"
echo "dn_before_open_mv = $(calc "($dn_before)*1000")"
echo "first_up_after_ref_ps = $(calc "($t_up-$t_ref)*1e12")"
echo "first_dn_after_fb_ps = $(calc "($t_dn-$t_fb)*1e12")"
quiet="($up_before) < $vdd/2 && ($dn_before) < $vdd/2"
after_open="$t_up > $t_open && $t_dn > $t_open"
on_first_edges="$t_up - $t_ref < 100e-12 && $t_dn - $t_fb < 100e-12"
echo "enable_ok = $(calc "($quiet && $after_open && $on_first_edges) ? 1 : 0")"

# report power at 4.8 GHz and zero offset
p_pfd=$(calc "-($(result gain_0 i_pfd))*$vdd*1e6")
p_cp=$(calc "-($(result gain_0 i_cp))*$vdd*1e6")
p_ref=$(calc "-($(result gain_0 i_ref))*$vdd*1e6")
echo "power_pfd_uw = $p_pfd"
echo "power_cp_uw = $p_cp"
echo "power_reference_uw = $p_ref"
echo "power_pfd_cp_mw = $(calc "(($p_pfd)+($p_cp))/1000")"
echo "pfd_cp: done"
