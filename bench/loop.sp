* whole loop on transistors with the calibration logic
.include loop.inc

.param edge=20p
.param release=100p
.csparam stop={stop_time}
.csparam max_step={max_step}

* supplies, the other taps' branch ends and dummies on their own
vsupply vdd 0 {vdd}
vauxiliary vdd_aux 0 {vdd}

* forwarded clock through the source impedance and pad
* The clock is a smooth wave (tanh edges with the 10 to 90% time of the 20 ps ramps, crossing
* vdd/2 at 30 ps and every half period after) rather than a pulse source. Each corner of a pulse
* is a breakpoint, after which the step restarts at a tenth, and the four corners a period cost
* about a sixth of the run's time points.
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

* Start the arbiter's latches and flop on one side, since an operating point with them open fails.
.ic v(xcore.xarb.ref_won)={vdd} v(xcore.xarb.fb_won)=0 v(xcore.xarb.master)=0 v(xcore.xarb.slave)={vdd}

* rail comparators' output stages started at the levels that vctrl's start gives against the
* ladder's assert taps, 0.24, 0.46, 0.54 and 0.78 of vdd, since their operating point is not
* found from nothing
.param rail_s0={vctrl_start < 0.24*vdd ? 1 : 0} rail_s1={vctrl_start < 0.46*vdd ? 1 : 0}
.param rail_s2={vctrl_start > 0.54*vdd ? 1 : 0} rail_s3={vctrl_start > 0.78*vdd ? 1 : 0}
.ic v(rail_lo)={rail_s0*vdd} v(xcore.xrail.xrail_lo.second)={rail_s0*vdd} v(xcore.xrail.xrail_lo.flag_b)={(1-rail_s0)*vdd}
.ic v(near_lo)={rail_s1*vdd} v(xcore.xrail.xnear_lo.second)={rail_s1*vdd} v(xcore.xrail.xnear_lo.flag_b)={(1-rail_s1)*vdd}
.ic v(near_hi)={rail_s2*vdd} v(xcore.xrail.xnear_hi.second)={rail_s2*vdd} v(xcore.xrail.xnear_hi.flag_b)={(1-rail_s2)*vdd}
.ic v(rail_hi)={rail_s3*vdd} v(xcore.xrail.xrail_hi.second)={rail_s3*vdd} v(xcore.xrail.xrail_hi.flag_b)={(1-rail_s3)*vdd}

* The loop carries each interpolator's input stage alone, which is all that a tap sees of it.
xinterpolator_tap0 tap0 vdd 0 dll_pi_load
xinterpolator_tap1 tap1 vdd 0 dll_pi_load
xinterpolator_tap2 tap2 vdd 0 dll_pi_load
xinterpolator_tap3 tap3 vdd 0 dll_pi_load
xinterpolator_tap4 tap4 vdd 0 dll_pi_load
xinterpolator_tap5 tap5 vdd 0 dll_pi_load
xinterpolator_tap6 tap6 vdd 0 dll_pi_load
xinterpolator_tap7 tap7 vdd 0 dll_pi_load
xinterpolator_ta0 ta0 vdd_aux 0 dll_pi_load
xinterpolator_ta1 ta1 vdd_aux 0 dll_pi_load
xinterpolator_ta2 ta2 vdd_aux 0 dll_pi_load
xinterpolator_ta3 ta3 vdd_aux 0 dll_pi_load
xinterpolator_ta4 ta4 vdd_aux 0 dll_pi_load
xinterpolator_ta5 ta5 vdd_aux 0 dll_pi_load
xinterpolator_ta6 ta6 vdd_aux 0 dll_pi_load
xinterpolator_ta7 ta7 vdd_aux 0 dll_pi_load
xinterpolator_tb0 tb0 vdd_aux 0 dll_pi_load
xinterpolator_tb1 tb1 vdd_aux 0 dll_pi_load
xinterpolator_tb2 tb2 vdd_aux 0 dll_pi_load
xinterpolator_tb3 tb3 vdd_aux 0 dll_pi_load
xinterpolator_tb4 tb4 vdd_aux 0 dll_pi_load
xinterpolator_tb5 tb5 vdd_aux 0 dll_pi_load
xinterpolator_tb6 tb6 vdd_aux 0 dll_pi_load
xinterpolator_tb7 tb7 vdd_aux 0 dll_pi_load
xinterpolator_tc0 tc0 vdd_aux 0 dll_pi_load
xinterpolator_tc1 tc1 vdd_aux 0 dll_pi_load
xinterpolator_tc2 tc2 vdd_aux 0 dll_pi_load
xinterpolator_tc3 tc3 vdd_aux 0 dll_pi_load
xinterpolator_tc4 tc4 vdd_aux 0 dll_pi_load
xinterpolator_tc5 tc5 vdd_aux 0 dll_pi_load
xinterpolator_tc6 tc6 vdd_aux 0 dll_pi_load
xinterpolator_tc7 tc7 vdd_aux 0 dll_pi_load

* reset of the divider and the logic
vreset reset_source 0 pwl(0 0 {release} 0 {release+edge} {vdd})
rreset reset_source rstb {1k*rscale}

* register settings: enabled, band forced
venable enable 0 {vdd}
voverride override 0 {vdd}
vforced3 forced3 0 {forced3*vdd}
vforced2 forced2 0 {forced2*vdd}
vforced1 forced1 0 {forced1*vdd}
vforced0 forced0 0 {forced0*vdd}

* offset code forced at the start and released after the first clk_lg edge, so that the logic
* tracks from it; sign and magnitude of offset_code
voffset_override offset_override 0 pwl(0 {vdd} {offset_release} {vdd} {offset_release+edge} 0)
voffset_sign offset_sign 0 {vdd*(offset_code < 0 ? 1 : 0)}
voffset7 offset7 0 {vdd*(floor(abs(offset_code)/128)-2*floor(abs(offset_code)/256))}
voffset6 offset6 0 {vdd*(floor(abs(offset_code)/64)-2*floor(abs(offset_code)/128))}
voffset5 offset5 0 {vdd*(floor(abs(offset_code)/32)-2*floor(abs(offset_code)/64))}
voffset4 offset4 0 {vdd*(floor(abs(offset_code)/16)-2*floor(abs(offset_code)/32))}
voffset3 offset3 0 {vdd*(floor(abs(offset_code)/8)-2*floor(abs(offset_code)/16))}
voffset2 offset2 0 {vdd*(floor(abs(offset_code)/4)-2*floor(abs(offset_code)/8))}
voffset1 offset1 0 {vdd*(floor(abs(offset_code)/2)-2*floor(abs(offset_code)/4))}
voffset0 offset0 0 {vdd*(floor(abs(offset_code)/1)-2*floor(abs(offset_code)/2))}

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
cinput_early early 0 {0.5f*cscale}
cinput_rail_lo rail_lo 0 {0.5f*cscale}
cinput_near_lo near_lo 0 {0.5f*cscale}
cinput_near_hi near_hi 0 {0.5f*cscale}
cinput_rail_hi rail_hi 0 {0.5f*cscale}

* The bridges and the logic get 1 ps delays: their 1 ns defaults would hold the loop open for
* several input cycles.
ato_logic [clk_lg rstb enable override forced3 forced2 forced1 forced0 s0 s1 s2 s3 s4 s5 s6 s7 s8 el win_lo win_hi
+ offset_override offset_sign offset7 offset6 offset5 offset4 offset3 offset2 offset1 offset0 early rail_lo rail_hi near_lo near_hi]
+ [d_clk d_rst_n d_enable d_override d_forced3 d_forced2 d_forced1 d_forced0
+ d_s0 d_s1 d_s2 d_s3 d_s4 d_s5 d_s6 d_s7 d_s8 d_el d_win_lo d_win_hi
+ d_offset_override d_offset_sign d_offset7 d_offset6 d_offset5 d_offset4 d_offset3 d_offset2 d_offset1 d_offset0 d_early d_rail_lo d_rail_hi d_near_lo d_near_hi] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [d_clk d_rst_n d_enable d_override d_forced3 d_forced2 d_forced1 d_forced0
+ d_s0 d_s1 d_s2 d_s3 d_s4 d_s5 d_s6 d_s7 d_s8 d_el d_win_lo d_win_hi
+ d_offset_override d_offset_sign d_offset7 d_offset6 d_offset5 d_offset4 d_offset3 d_offset2 d_offset1 d_offset0 d_early d_rail_lo d_rail_hi d_near_lo d_near_hi]
+ [d_hold d_en d_band3 d_band2 d_band1 d_band0 d_lock d_lol d_cal_fail
+ d_tr7 d_tr6 d_tr5 d_tr4 d_tr3 d_tr2 d_tr1 d_tr0 d_tf7 d_tf6 d_tf5 d_tf4 d_tf3 d_tf2 d_tf1 d_tf0] logic
.model logic d_cosim simulation="./dll_ctrl_cosim.so" delay=1p
afrom_logic [d_hold d_en d_band3 d_band2 d_band1 d_band0 d_lock d_lol d_cal_fail
+ d_tr7 d_tr6 d_tr5 d_tr4 d_tr3 d_tr2 d_tr1 d_tr0 d_tf7 d_tf6 d_tf5 d_tf4 d_tf3 d_tf2 d_tf1 d_tf0]
+ [hold_drive en_drive b3_drive b2_drive b1_drive b0_drive lock lol cal_fail
+ tr7_drive tr6_drive tr5_drive tr4_drive tr3_drive tr2_drive tr1_drive tr0_drive tf7_drive tf6_drive tf5_drive tf4_drive tf3_drive tf2_drive tf1_drive tf0_drive] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p

* logic outputs through the output resistance of their drivers
rhold hold_drive hold {1k*rscale}
ren en_drive en {1k*rscale}
rband3 b3_drive b3 {1k*rscale}
rband2 b2_drive b2 {1k*rscale}
rband1 b1_drive b1 {1k*rscale}
rband0 b0_drive b0 {1k*rscale}
rtrim_ref0 tr0_drive tr0 {1k*rscale}
rtrim_ref1 tr1_drive tr1 {1k*rscale}
rtrim_ref2 tr2_drive tr2 {1k*rscale}
rtrim_ref3 tr3_drive tr3 {1k*rscale}
rtrim_ref4 tr4_drive tr4 {1k*rscale}
rtrim_ref5 tr5_drive tr5 {1k*rscale}
rtrim_ref6 tr6_drive tr6 {1k*rscale}
rtrim_ref7 tr7_drive tr7 {1k*rscale}
rtrim_fb0 tf0_drive tf0 {1k*rscale}
rtrim_fb1 tf1_drive tf1 {1k*rscale}
rtrim_fb2 tf2_drive tf2 {1k*rscale}
rtrim_fb3 tf3_drive tf3 {1k*rscale}
rtrim_fb4 tf4_drive tf4 {1k*rscale}
rtrim_fb5 tf5_drive tf5 {1k*rscale}
rtrim_fb6 tf6_drive tf6 {1k*rscale}
rtrim_fb7 tf7_drive tf7 {1k*rscale}

* The detector's enable latch has no reset, and en rises before the first en_ck edge here, so
* start the latch closed as a reset would. Without it the tt run opened the detector at once and
* pumped vctrl up by 44 mV in the first two cycles.
.ic v(vctrl)={vctrl_start} v(xcore.xpfd.slave)={vdd}
.option method=trap rshunt=1e9 klu
.control
set wr_singlescale
set wr_vecnames
tran 1p $&stop 0 $&max_step
wrdata loop.dat v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5)
+ v(tap6) v(tap7) v(xcore.rep8) v(ckin_p) v(vctrl) i(vsupply) v(clk_lg) v(hold) v(en) v(lock) v(lol)
+ v(early) v(rail_lo) v(rail_hi) v(near_lo) v(near_hi) v(tf0) v(tr0)
rusage time totiter traniter tranpoints trancuts
echo "loop run complete"
quit
.endc
.end
