* hold level and its time constant
.include table_hold.inc

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* band bits
vbit0 b0 vss {bit0*vdd}
vbit1 b1 vss {bit1*vdd}
vbit2 b2 vss {bit2*vdd}
vbit3 b3 vss {bit3*vdd}

* hold asserted from time zero through the logic's output resistance
vhold hold_source vss {vdd}
rhold hold_source hold {1k*rscale}

* bias, idle pump and loop capacitor, as on vctrl in the core
xbias vctrl hold ibias vbn vbp b0 b1 b2 b3 vdd vss dll_bias
vup up vss 0
vupb upb vss {vdd}
vdn dn vss 0
vdnb dnb vss {vdd}
xpump up upb dn dnb vctrl ibias vdd vss dll_cp
cloop vctrl vss {cloop*cscale}
cwire_vctrl vctrl vss {0.15f*cscale*wscale}

* line bias loads, ten stages' heads and feet
Nfeet vss vbn vss vss nmos_slvt l=80n nfin=480
Nheads vdd vbp vdd vdd pmos_slvt l=80n nfin=480

.ic v(vctrl)={vstart}
.option rshunt=1e9
.control
set wr_singlescale
set wr_vecnames
tran 1p $&stop 0 10p
meas tran hold_level avg v(vctrl) from=$&settled to=$&stop
let target = vstart + 0.632 * (hold_level - vstart)
meas tran hold_tau when v(vctrl)=$&target
wrdata hold.dat v(vctrl)
rusage time
echo "hold run complete"
quit
.endc
.end
