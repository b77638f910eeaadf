* detector offset and reset pulse, dll_pfd into dll_cp
.include table_detector.inc
.include bench/table_loads.sp

* fb lags ref by offset; en_ck comes half a period after ref, as ph4 does in lock
* The detector opens one cycle before the measured ones, so that its first pulses are left out.
* The pulse widths are taken in the first measured cycle, since the run ends half a period after
* the last ref edge, before a slow corner's pulses of that edge have fallen.
.param start=100p
.param edge=20p
.param enable_at={start+(cycles-measured-2.25)*period}
.param last_cycle={start+(cycles-measured)*period}
.csparam stop={start+(cycles-0.5)*period}
.csparam charge_from={start+(cycles-1-measured)*period+period/2}
.csparam charge_to={start+(cycles-1)*period+period/2}
.csparam last_edge={last_cycle}
.csparam half_vdd={vdd/2}

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* band bits, band 0 first
vbit0 b0 vss {bit0*vdd}
vbit1 b1 vss {bit1*vdd}
vbit2 b2 vss {bit2*vdd}
vbit3 b3 vss {bit3*vdd}

* ref, fb and en_ck, each through its driver and branch to a tap with its monitor
vref_p ref_p 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vref_n ref_n 0 pulse({vdd} 0 {start} {edge} {edge} {period/2-edge} {period})
vfb_p fb_p 0 pulse(0 {vdd} {start+offset} {edge} {edge} {period/2-edge} {period})
vfb_n fb_n 0 pulse({vdd} 0 {start+offset} {edge} {edge} {period/2-edge} {period})
vck_p ck_p 0 pulse(0 {vdd} {start+period/2} {edge} {edge} {period/2-edge} {period})
vck_n ck_n 0 pulse({vdd} 0 {start+period/2} {edge} {edge} {period/2-edge} {period})
xref ref_p ref_n ref vdd vss table_phase
xfb fb_p fb_n fb vdd vss table_phase
xck ck_p ck_n en_ck vdd vss table_phase
xmonitor_ref ref vdd vss dll_load
xmonitor_fb fb vdd vss dll_load
xmonitor_ck en_ck vdd vss dll_load

* en from the logic through its output resistance
ven en_source 0 pwl(0 0 {enable_at} 0 {enable_at+edge} {vdd})
ren en_source en {1k*rscale}

* detector, pump and bias, vctrl held through a sense source
xpfd ref fb en en_ck up upb dn dnb vdd vss dll_pfd
xpump up upb dn dnb pump_out ibias vdd vss dll_cp
xbias vctrl vss ibias vbn vbp b0 b1 b2 b3 vdd vss dll_bias
vcontrol vctrl 0 {vctrl_level}
vsense pump_out vctrl 0
Nfoot vss vbn vss vss nmos_slvt l=80n nfin=24
Nhead vdd vbp vdd vdd pmos_slvt l=80n nfin=24
cwire_up up vss {0.15f*cscale*wscale}
cwire_upb upb vss {0.15f*cscale*wscale}
cwire_dn dn vss {0.15f*cscale*wscale}
cwire_dnb dnb vss {0.15f*cscale*wscale}
cwire_ibias ibias vss {0.15f*cscale*wscale}

.option method=trap rshunt=1e9
.control
* offset and pulse in band 0
foreach shift -4e-12 0 4e-12
  alterparam offset = $shift
  reset
  tran 1p $&stop 0 2p
  meas tran charge integ i(vsense) from=$&charge_from to=$&charge_to
  meas tran up_rise when v(up)=$&half_vdd rise=1 td=$&last_edge
  meas tran up_fall when v(up)=$&half_vdd fall=1 td=$&last_edge
  meas tran dn_rise when v(dn)=$&half_vdd rise=1 td=$&last_edge
  meas tran dn_fall when v(dn)=$&half_vdd fall=1 td=$&last_edge
  let up_width = up_fall - up_rise
  let dn_width = dn_fall - dn_rise
  echo "point offset $shift charge $&charge up_width $&up_width dn_width $&dn_width"
end

* gain in band 15
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam bit3 = 1
foreach shift -4e-12 4e-12
  alterparam offset = $shift
  reset
  tran 1p $&stop 0 2p
  meas tran charge integ i(vsense) from=$&charge_from to=$&charge_to
  echo "gain_point band 15 offset $shift charge $&charge"
end
rusage time
echo "detector run complete"
quit
.endc
.end
