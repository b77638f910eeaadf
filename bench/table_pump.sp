* pump table, up and dn currents against vctrl
.include table_pump.inc

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* band bits, set for each sweep
vbit0 b0 vss {bit0*vdd}
vbit1 b1 vss {bit1*vdd}
vbit2 b2 vss {bit2*vdd}
vbit3 b3 vss {bit3*vdd}

* control voltage, shared by the bias and both pump pins
vcontrol vctrl 0 {vlow}
vsense_up up_out vctrl 0
vsense_dn vctrl dn_out 0

* pump with up on, and its own bias
vup_a up_a vss {vdd}
vupb_a upb_a vss 0
vdn_a dn_a vss 0
vdnb_a dnb_a vss {vdd}
xbias_a vctrl vss ibias_a vbn_a vbp_a b0 b1 b2 b3 vdd vss dll_bias
xpump_a up_a upb_a dn_a dnb_a up_out ibias_a vdd vss dll_cp

* pump with dn on, and its own bias
vup_b up_b vss 0
vupb_b upb_b vss {vdd}
vdn_b dn_b vss {vdd}
vdnb_b dnb_b vss 0
xbias_b vctrl vss ibias_b vbn_b vbp_b b0 b1 b2 b3 vdd vss dll_bias
xpump_b up_b upb_b dn_b dnb_b dn_out ibias_b vdd vss dll_cp

* line bias loads, one stage's heads and feet
Nfoot_a vss vbn_a vss vss nmos_slvt l=80n nfin=24
Nhead_a vdd vbp_a vdd vdd pmos_slvt l=80n nfin=24
Nfoot_b vss vbn_b vss vss nmos_slvt l=80n nfin=24
Nhead_b vdd vbp_b vdd vdd pmos_slvt l=80n nfin=24

.option rshunt=1e9
.control
set wr_singlescale
set wr_vecnames
foreach high 0 1
  foreach upper 0 1
    foreach lower 0 1
      foreach low 0 1
        alterparam bit3 = $high
        alterparam bit2 = $upper
        alterparam bit1 = $lower
        alterparam bit0 = $low
        reset
        dc vcontrol $&vlow $&vhigh $&vstep
        wrdata pump_$high$upper$lower$low i(vsense_up) i(vsense_dn)
      end
    end
  end
end
rusage time
echo "pump run complete"
quit
.endc
.end
