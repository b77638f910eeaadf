* line table, one band over the vctrl grid
.include table_line.inc
.include bench/table_loads.sp

* One transient steps vctrl through the grid from the fast end. Each level holds until its stop,
* and the bias settles from a step in about 0.3 ns, well inside the settling time that the
* measurement skips after each step.
.param start=20p
.param edge=20p
.param ramp=20p
.csparam max_step={max_step}
.csparam stop={stop7}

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

* control voltage, stepped at each level's stop
vcontrol vctrl 0 pwl(0 {level1} {stop1} {level1} {stop1+ramp} {level2} {stop2} {level2} {stop2+ramp} {level3}
+ {stop3} {level3} {stop3+ramp} {level4} {stop4} {level4} {stop4+ramp} {level5} {stop5} {level5} {stop5+ramp} {level6}
+ {stop6} {level6} {stop6+ramp} {level7})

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

tran 1p $&stop 0 $&max_step
wrdata line.dat v(ckin_p) v(ph0_p) v(ph1_p) v(ph2_p) v(ph3_p) v(ph4_p) v(ph5_p) v(ph6_p) v(ph7_p) v(ph8_p) v(tap0) v(tap8)
rusage time
echo "line run complete"
quit
.endc
.end
