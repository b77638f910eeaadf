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

* pump with up on, and its own bias
vup_a up_a vss {vdd}
vupb_a upb_a vss 0
vdn_a dn_a vss 0
vdnb_a dnb_a vss {vdd}
xbias_a vctrl vss ibias_a vbn_a vbp_a b0 b1 b2 b3 vdd vss dll_bias
xpump_a up_a upb_a dn_a dnb_a up_out ibias_a vdd vss dll_cp

* pump with both switches idle, and its own bias
* The servo sets the sink only while both switches face the idle node, and holds it through a
* down pulse, so the down current is read from the sink itself in this state. With dn held on
* the idle node floats and the servo runs to its rail.
vup_b up_b vss 0
vupb_b upb_b vss {vdd}
vdn_b dn_b vss 0
vdnb_b dnb_b vss {vdd}
xbias_b vctrl vss ibias_b vbn_b vbp_b b0 b1 b2 b3 vdd vss dll_bias
xpump_b up_b upb_b dn_b dnb_b vctrl ibias_b vdd vss dll_cp

* line bias loads, one stage's heads and feet
Nfoot_a vss vbn_a vss vss nmos_slvt l=80n nfin=24
Nhead_a vdd vbp_a vdd vdd pmos_slvt l=80n nfin=24
Nfoot_b vss vbn_b vss vss nmos_slvt l=80n nfin=24
Nhead_b vdd vbp_b vdd vdd pmos_slvt l=80n nfin=24

* The sink's drain current is an operating-point value of the device, which a dc sweep does not
* return point by point, so every level is its own operating point.
.option rshunt=1e9
.control
foreach high 0 1
  foreach upper 0 1
    foreach lower 0 1
      foreach low 0 1
        alterparam bit3 = $high
        alterparam bit2 = $upper
        alterparam bit1 = $lower
        alterparam bit0 = $low
        reset
        let level = vlow
        while level < vhigh + vstep / 2
          alter vcontrol dc = $&level
          op
          let up_current = i(vsense_up)
          let dn_current = @n.xpump_b.nsink[ids]
          echo "point $high$upper$lower$low $&level $&up_current $&dn_current"
          let level = level + vstep
        end
      end
    end
  end
end
rusage time
echo "pump run complete"
quit
.endc
.end
