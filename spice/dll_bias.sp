* dll_bias: line bias, pump reference and hold

.subckt dll_bias vctrl hold ibias vbn vbp b0 b1 b2 b3 vdd vss

* control current, vctrl less a gate-source drop over the degeneration resistor
* wide slvt keeps the gate-source drop small at the slow end of the window
Ncontrol sum vctrl degen vss nmos_slvt l=40n nfin=32
Rdegen degen vss {10k*rscale}

* offset current, one gate-source drop over a resistor
* it falls with temperature as the control current rises, so the sum holds still
Nreference_feed follow sum vdd vdd pmos_slvt l=80n nfin=4
Nreference follow offset vss vss nmos_slvt l=40n nfin=4
Nfollower sum follow offset vss nmos_slvt l=40n nfin=16
Roffset offset vss {11k*rscale}

* sum diode, low density so the control device keeps its drain headroom
Nsum sum sum vdd vdd pmos_slvt l=80n nfin=48

* foot bias
Nfoot_feed vbn sum vdd vdd pmos_slvt l=80n nfin=96
Nfoot_diode vbn vbn vss vss nmos_slvt l=80n nfin=32

* head bias, stacked mirror for output resistance since vbp moves with vdd
Nmirror_feed mirror sum vdd vdd pmos_slvt l=80n nfin=96
Nmirror_top mirror mirror mirror_low vss nmos_slvt l=80n nfin=32
Nmirror_bottom mirror_low mirror vss vss nmos_slvt l=80n nfin=32
Nsink_top vbp mirror sink_low vss nmos_slvt l=80n nfin=32
Nsink_bottom sink_low mirror vss vss nmos_slvt l=80n nfin=32
Nhead_diode vbp vbp vdd vdd pmos_slvt l=80n nfin=32

* pump reference, about 20 uA at tt
Rreference vdd ibias {11.5k*rscale}
Nibias ibias ibias vss vss nmos_rvt l=20n nfin=2

* hold level, 0.6 vdd, strong only while hold is high
* the weak divider keeps the level defined so that the open switch leaks little
Nhold_head hold_top hold_b vdd vdd pmos_lvt l=20n nfin=24
Rhold_top hold_top hold_level {1.4k*rscale}
Rhold_bottom hold_level hold_bottom {2.25k*rscale}
Nhold_foot hold_bottom hold vss vss nmos_lvt l=20n nfin=16
Rkeep_top vdd hold_level {80k*rscale}
Rkeep_bottom hold_level vss {120k*rscale}

* hold switch, both devices see a reverse gate drive of 0.2 V or more when off
Nhold_inv_up hold_b hold vdd vdd pmos_rvt l=20n nfin=2
Nhold_inv_down hold_b hold vss vss nmos_rvt l=20n nfin=2
Nhold_pass_n vctrl hold hold_level vss nmos_lvt l=20n nfin=12
Nhold_pass_p vctrl hold_b hold_level vdd pmos_lvt l=20n nfin=12

* wire loads
Cwire_degen degen vss {0.15f*cscale*wscale}
Cwire_follow follow vss {0.15f*cscale*wscale}
Cwire_offset offset vss {0.15f*cscale*wscale}
Cwire_sum sum vss {0.15f*cscale*wscale}
Cwire_mirror mirror vss {0.15f*cscale*wscale}
Cwire_mirror_low mirror_low vss {0.15f*cscale*wscale}
Cwire_sink_low sink_low vss {0.15f*cscale*wscale}
Cwire_hold_level hold_level vss {0.15f*cscale*wscale}
Cwire_hold_top hold_top vss {0.15f*cscale*wscale}
Cwire_hold_bottom hold_bottom vss {0.15f*cscale*wscale}
Cwire_hold_b hold_b vss {0.15f*cscale*wscale}

.ends dll_bias
