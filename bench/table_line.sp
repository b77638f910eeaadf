* line table, one band over the vctrl grid
.include table_line.inc
.include bench/table_loads.sp

* Each vctrl point runs from its own operating point, so that no edge waits for the bias to settle.
.param start=20p
.param edge=20p
.param vctrl_level={level1}
.csparam max_step={max_step}
.csparam stop1={stop1}
.csparam stop2={stop2}
.csparam stop3={stop3}
.csparam stop4={stop4}
.csparam stop5={stop5}
.csparam stop6={stop6}
.csparam stop7={stop7}
.csparam level1={level1}
.csparam level2={level2}
.csparam level3={level3}
.csparam level4={level4}
.csparam level5={level5}
.csparam level6={level6}
.csparam level7={level7}

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* forwarded clock through the source impedance and pad
vsource_p source_p 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vsource_n source_n 0 pulse({vdd} 0 {start} {edge} {edge} {period/2-edge} {period})
rsource_p source_p ckin_p {100*rscale}
rsource_n source_n ckin_n {100*rscale}
cpad_p ckin_p vss {5f*cscale*wscale}
cpad_n ckin_n vss {5f*cscale*wscale}

* control voltage
vcontrol vctrl 0 {vctrl_level}

* band bits
vbit0 b0 vss {bit0*vdd}
vbit1 b1 vss {bit1*vdd}
vbit2 b2 vss {bit2*vdd}
vbit3 b3 vss {bit3*vdd}

* input buffer, line and bias with hold released
xrx ckin_p ckin_n ck_p ck_n vdd vss dll_rx
xline ck_p ck_n ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n
+ ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n ph8_p ph8_n vbn vbp b0 b1 b2 b3 vdd vss dll_line
xbias vctrl vss ibias vbn vbp b0 b1 b2 b3 vdd vss dll_bias

* divider input gates on ck_p
Ndivider_up vdd ck_p vdd vdd pmos_rvt l=20n nfin=4
Ndivider_down vss ck_p vss vss nmos_rvt l=20n nfin=4

* measured phases, each with its driver, far branch and monitors
xdriver0 ph0_p ph0_n spine0 vdd vss dll_drv
xdriver8 ph8_p ph8_n spine8 vdd vss dll_drv
xbranch0 spine0 tap0 vdd vss dll_branch
xbranch8 spine8 tap8 vdd vss dll_branch
xmonitor0 tap0 vdd vss dll_load
xmonitor8 tap8 vdd vss dll_load
xdetector0 tap0 vdd vss table_detector_gates
xdetector8 tap8 vdd vss table_detector_gates
xinterpolator0 tap0 vdd vss dll_pi_load
xinterpolator8 tap8 vdd vss dll_pi_load
xother0 spine0 vss table_other_branches
xother8 spine8 vss table_other_branches

* The phases that are not measured carry only the driver's input gates, to keep the deck small.
xgates1 ph1_p ph1_n vdd vss table_driver_gates
xgates2 ph2_p ph2_n vdd vss table_driver_gates
xgates3 ph3_p ph3_n vdd vss table_driver_gates
xgates4 ph4_p ph4_n vdd vss table_driver_gates
xgates5 ph5_p ph5_n vdd vss table_driver_gates
xgates6 ph6_p ph6_n vdd vss table_driver_gates
xgates7 ph7_p ph7_n vdd vss table_driver_gates

* wire loads
cwire_ck_p ck_p vss {0.15f*cscale*wscale}
cwire_ck_n ck_n vss {0.15f*cscale*wscale}
cwire_ibias ibias vss {0.15f*cscale*wscale}
cwire_vbn vbn vss {0.15f*cscale*wscale}
cwire_vbp vbp vss {0.15f*cscale*wscale}
cwire_tap0 tap0 vss {0.15f*cscale*wscale}
cwire_tap8 tap8 vss {0.15f*cscale*wscale}

.option method=trap rshunt=1e9
.control
set wr_singlescale
set wr_vecnames

* run the grid from the fast end, the levels set by the include
alterparam vctrl_level = $&level1
reset
tran 1p $&stop1 0 $&max_step
wrdata line_1.dat v(ckin_p) v(ph0_p) v(ph1_p) v(ph2_p) v(ph3_p) v(ph4_p) v(ph5_p) v(ph6_p) v(ph7_p) v(ph8_p) v(tap0) v(tap8)
alterparam vctrl_level = $&level2
reset
tran 1p $&stop2 0 $&max_step
wrdata line_2.dat v(ckin_p) v(ph0_p) v(ph1_p) v(ph2_p) v(ph3_p) v(ph4_p) v(ph5_p) v(ph6_p) v(ph7_p) v(ph8_p) v(tap0) v(tap8)
alterparam vctrl_level = $&level3
reset
tran 1p $&stop3 0 $&max_step
wrdata line_3.dat v(ckin_p) v(ph0_p) v(ph1_p) v(ph2_p) v(ph3_p) v(ph4_p) v(ph5_p) v(ph6_p) v(ph7_p) v(ph8_p) v(tap0) v(tap8)
alterparam vctrl_level = $&level4
reset
tran 1p $&stop4 0 $&max_step
wrdata line_4.dat v(ckin_p) v(ph0_p) v(ph1_p) v(ph2_p) v(ph3_p) v(ph4_p) v(ph5_p) v(ph6_p) v(ph7_p) v(ph8_p) v(tap0) v(tap8)
alterparam vctrl_level = $&level5
reset
tran 1p $&stop5 0 $&max_step
wrdata line_5.dat v(ckin_p) v(ph0_p) v(ph1_p) v(ph2_p) v(ph3_p) v(ph4_p) v(ph5_p) v(ph6_p) v(ph7_p) v(ph8_p) v(tap0) v(tap8)
alterparam vctrl_level = $&level6
reset
tran 1p $&stop6 0 $&max_step
wrdata line_6.dat v(ckin_p) v(ph0_p) v(ph1_p) v(ph2_p) v(ph3_p) v(ph4_p) v(ph5_p) v(ph6_p) v(ph7_p) v(ph8_p) v(tap0) v(tap8)
alterparam vctrl_level = $&level7
reset
tran 1p $&stop7 0 $&max_step
wrdata line_7.dat v(ckin_p) v(ph0_p) v(ph1_p) v(ph2_p) v(ph3_p) v(ph4_p) v(ph5_p) v(ph6_p) v(ph7_p) v(ph8_p) v(tap0) v(tap8)
rusage time
echo "line run complete"
quit
.endc
.end
