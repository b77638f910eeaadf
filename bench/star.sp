* four-tap star with the lane interpolators, vctrl held
.include star.inc

.param edge=20p
.param release=100p
.param code_edge=10p
.csparam stop={stop_time}
.csparam max_step={max_step}
.csparam lanes={lanes}

* supplies, the other lanes' branch ends and interpolators on their own
vsupply vdd 0 {vdd}
vauxiliary vdd_aux 0 {vdd}

* forwarded clock through the source impedance and pad, as in the lock bench
* The clock crosses vdd/2 rising at 30 ps and every period after.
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

* vctrl held at the trial level; the source's current is the pump's
vcontrol vctrl 0 {vctrl_level}

* logic outputs through the output resistance of their drivers: hold released, detector enabled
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

* lane interpolators and registers, or their input stages alone
.include lanes.inc

* The detector's enable latch has no reset, so start it closed as a reset would.
.ic v(xcore.xpfd.slave)={vdd}

* Start the sampler's outputs decided
* The benches run dll_sample with its sense flops replaced by their input pairs' gate loads and
* its output latches left out (bench/star_lock.sh), so only its output nets, held by the logic's input
* capacitors here, are given a level.
.ic v(s0)={vdd} v(s1)={vdd} v(s2)={vdd} v(s3)={vdd} v(s4)={vdd} v(s5)={vdd} v(s6)={vdd} v(s7)={vdd} v(s8)={vdd}
.ic v(el)={vdd} v(win_lo)={vdd} v(win_hi)={vdd} v(clk_lg)={vdd}

* Start the taps at the levels of the clock's low phase
* Every phase is low at time zero. Fixing these nets leaves the operating point fewer free nodes.
.ic v(tap0)=0 v(tap1)=0 v(tap2)=0 v(tap3)=0 v(tap4)=0 v(tap5)=0 v(tap6)=0 v(tap7)=0
.ic v(ta0)=0 v(ta1)=0 v(ta2)=0 v(ta3)=0 v(ta4)=0 v(ta5)=0 v(ta6)=0 v(ta7)=0
.ic v(tb0)=0 v(tb1)=0 v(tb2)=0 v(tb3)=0 v(tb4)=0 v(tb5)=0 v(tb6)=0 v(tb7)=0
.ic v(tc0)=0 v(tc1)=0 v(tc2)=0 v(tc3)=0 v(tc4)=0 v(tc5)=0 v(tc6)=0 v(tc7)=0

.option method=trap klu
.control
set wr_singlescale
set wr_vecnames
tran 1p $&stop 0 $&max_step
if lanes
  wrdata star.dat v(ckin_p) i(vcontrol) v(xcore.rep8) v(xcore.xarb.fb_won) v(xcore.ref_mon) v(xcore.fb_mon) v(lane0) v(lane1) v(lane2) v(lane3)
  + v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7)
  + v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6) v(ta7)
  + v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7)
  + v(tc0) v(tc1) v(tc2) v(tc3) v(tc4) v(tc5) v(tc6) v(tc7)
else
  wrdata star.dat v(ckin_p) i(vcontrol) v(xcore.rep8) v(xcore.xarb.fb_won) v(xcore.ref_mon) v(xcore.fb_mon)
  + v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7)
  + v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6) v(ta7)
  + v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7)
  + v(tc0) v(tc1) v(tc2) v(tc3) v(tc4) v(tc5) v(tc6) v(tc7)
end
rusage time totiter traniter tranpoints trancuts
echo "star run complete"
quit
.endc
.end
