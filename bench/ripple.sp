* supply ripple on the line and spine, vctrl held
.include star.inc
.include ripple.inc

.param edge=20p
.param release=100p
.param code_edge=10p
.csparam stop={stop_time}
.csparam max_step={max_step}
.csparam clean_from={clean_from}
.csparam clean_to={clean_to}
.csparam window_from={window_from}
.csparam window_to={window_to}
.csparam far_only={far_only}

* supply with its own impedance and the die's decoupling
* 0.2 ohm and 100 pH stand for the package and board path to the IP's region, and 500 pF for the
* on-die decoupling beside it. They resonate near 710 MHz with a Q of about 2, so the 100 MHz
* ripple reaches the pins with about 2% of gain, while the IP's 4.8 GHz current sees the
* decoupling's 66 mohm. The source amplitude is set for 20 mV pp at the pins and is checked there.
* The ripple starts at ripple_on, after the clean stretch, from its zero crossing.
vsupply supply_source 0 dc {vdd} sin({vdd} {ripple_amplitude} {ripple_frequency} {ripple_on} 0 {ripple_phase})
rsupply supply_source supply_package {0.2*rscale}
lsupply supply_package vdd 100p
cdecoupling vdd 0 {500p*cscale}

* the other lanes' branch ends and interpolators share the IP's own pins
vjoin vdd vdd_aux 0

* forwarded clock from its own clean supply, through the source impedance and pad
.param wrap={30p-period/4}
.param width={0.364*edge/period}
.func cycle_phase(t) {(t+period-wrap)/period-floor((t+period-wrap)/period)}
.func clock_level(x) {0.5*(tanh((x-0.25)/width)-tanh((x-0.75)/width))}
bsource_p source_p 0 v={vdd}*clock_level(cycle_phase(time))
bsource_n source_n 0 v={vdd}*(1-clock_level(cycle_phase(time)))
rsource_p source_p ckin_p {100*rscale}
rsource_n source_n ckin_n {100*rscale}
cpad_p ckin_p 0 {5f*cscale*wscale}
cpad_n ckin_n 0 {5f*cscale*wscale}

* core
xcore ckin_p ckin_n hold en rstb b0 b1 b2 b3 vctrl clk_lg
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 el win_lo win_hi
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7
+ tr0 tr1 tr2 tr3 tr4 tr5 tr6 tr7 tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 early rail_lo near_lo near_hi rail_hi
+ vdd vdd_aux 0 dll_core
.include core_ports.sp

* Start the arbiter's latches and flop on one side, since an operating point with them open fails.
.ic v(xcore.xarb.ref_won)={vdd} v(xcore.xarb.fb_won)=0 v(xcore.xarb.master)=0 v(xcore.xarb.slave)={vdd}

* vctrl held at the lock point, the pump idle into it
vcontrol vctrl 0 {vctrl_level}

* logic outputs through the output resistance of their drivers
* The detector stays enabled so that the pump switches as in lock, and the held vctrl takes its current.
vhold hold_drive 0 0
ven en_drive 0 {vdd}
vbit3 b3_drive 0 {bit3*vdd}
vbit2 b2_drive 0 {bit2*vdd}
vbit1 b1_drive 0 {bit1*vdd}
vbit0 b0_drive 0 {bit0*vdd}
rhold hold_drive hold {1k*rscale}
ren en_drive en {1k*rscale}
rbit3 b3_drive b3 {1k*rscale}
rbit2 b2_drive b2 {1k*rscale}
rbit1 b1_drive b1 {1k*rscale}
rbit0 b0_drive b0 {1k*rscale}

* divider reset released after the first edges
vreset reset_source 0 pwl(0 0 {release} 0 {release+edge} {vdd})
rreset reset_source rstb {1k*rscale}

* logic inputs, with the input gates of the synthesised logic
cinput_s0 s0 0 {0.5f*cscale}
cinput_s1 s1 0 {0.5f*cscale}
cinput_s2 s2 0 {0.5f*cscale}
cinput_s3 s3 0 {0.5f*cscale}
cinput_s4 s4 0 {0.5f*cscale}
cinput_s5 s5 0 {0.5f*cscale}
cinput_s6 s6 0 {0.5f*cscale}
cinput_s7 s7 0 {0.5f*cscale}
cinput_s8 s8 0 {0.5f*cscale}
cinput_el el 0 {0.5f*cscale}
cinput_win_lo win_lo 0 {0.5f*cscale}
cinput_win_hi win_hi 0 {0.5f*cscale}
cinput_clk clk_lg 0 {2f*cscale}

* interpolators' input stages on every tap phase, or the interpolators with their lane clocks
.include lanes.inc

* start states as in the star deck
.ic v(xcore.xpfd.slave)={vdd}
.ic v(s0)={vdd} v(s1)={vdd} v(s2)={vdd} v(s3)={vdd} v(s4)={vdd} v(s5)={vdd} v(s6)={vdd} v(s7)={vdd} v(s8)={vdd}
.ic v(el)={vdd} v(win_lo)={vdd} v(win_hi)={vdd} v(clk_lg)={vdd}
* The far lane set has no nets at the other taps, and ngspice ignores their start levels with a warning.
.ic v(tap0)=0 v(tap1)=0 v(tap2)=0 v(tap3)=0 v(tap4)=0 v(tap5)=0 v(tap6)=0 v(tap7)=0
.ic v(ta0)=0 v(ta1)=0 v(ta2)=0 v(ta3)=0 v(ta4)=0 v(ta5)=0 v(ta6)=0 v(ta7)=0
.ic v(tb0)=0 v(tb1)=0 v(tb2)=0 v(tb3)=0 v(tb4)=0 v(tb5)=0 v(tb6)=0 v(tb7)=0
.ic v(tc0)=0 v(tc1)=0 v(tc2)=0 v(tc3)=0 v(tc4)=0 v(tc5)=0 v(tc6)=0 v(tc7)=0

.option method=trap klu
.control
set wr_singlescale
set wr_vecnames
tran 1p $&stop 0 $&max_step
meas tran clean_high max v(vdd) from=$&clean_from to=$&clean_to
meas tran clean_low min v(vdd) from=$&clean_from to=$&clean_to
meas tran pins_high max v(vdd) from=$&window_from to=$&window_to
meas tran pins_low min v(vdd) from=$&window_from to=$&window_to
let clean_pp_mv = 1000 * (clean_high - clean_low)
let pins_pp_mv = 1000 * (pins_high - pins_low)
print clean_pp_mv
print pins_pp_mv
if far_only
  wrdata ripple.dat v(ckin_p) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7)
else
  wrdata ripple.dat v(ckin_p)
  + v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7)
  + v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6) v(ta7)
  + v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7)
  + v(tc0) v(tc1) v(tc2) v(tc3) v(tc4) v(tc5) v(tc6) v(tc7)
end
rusage time totiter traniter tranpoints trancuts
echo "ripple run complete"
quit
.endc
.end
