* dll_bias: line bias, pump reference and hold

.subckt dll_bias vctrl hold ibias vbn vbp b0 b1 b2 b3 vdd vss

* control current, vctrl less a gate-source drop over the degeneration resistor
Ncontrol control vctrl degen vss nmos_slvt l=40n nfin=64
Rdegen degen vss {600*rscale}
Ncontrol_diode control control vdd vdd pmos_slvt l=80n nfin=64
Rstart control vss {1meg*rscale}    $ start-up path, the control node is never left without current

* vbp, the control current into a resistor to vss
* The resistor ratio sets the gain from vctrl to the tuning gates and cancels rscale. The
* resistors are low so that vbn and vbp settle within about 0.3 ns.
Nvbp_feed vbp control vdd vdd pmos_slvt l=80n nfin=64
Rvbp vbp vss {1.2k*rscale}
Cvbp vbp vss {20f*cscale}

* vbn, the same current from vdd, so that vbn follows the supply
Nvbn_feed sink control vdd vdd pmos_slvt l=80n nfin=64
Nvbn_diode sink sink vss vss nmos_slvt l=40n nfin=32
Nvbn_sink vbn sink vss vss nmos_slvt l=40n nfin=32
Rvbn vdd vbn {1.2k*rscale}
Cvbn vbn vdd {20f*cscale}

* pump reference unit
Nreference reference reference vdd vdd pmos_slvt l=80n nfin=4
Rreference reference vss {45k*rscale}

* pump reference scaled like the band bank, three units always on
* At lock the band bank sets the capacitance that the delay gain is shared among, so a current
* with the bank's weights holds the loop gain per cycle across the bands. The switches sit on
* the supply side, where they have full gate drive and leave the legs their headroom.
Nunit_fixed ibias reference vdd vdd pmos_slvt l=80n nfin=3
Nswitch0 leg0 band0_b vdd vdd pmos_lvt l=20n nfin=2
Nswitch1 leg1 band1_b vdd vdd pmos_lvt l=20n nfin=2
Nswitch2 leg2 band2_b vdd vdd pmos_lvt l=20n nfin=4
Nswitch3 leg3 band3_b vdd vdd pmos_lvt l=20n nfin=8
Nunit0 ibias reference leg0 vdd pmos_slvt l=80n nfin=1
Nunit1 ibias reference leg1 vdd pmos_slvt l=80n nfin=2
Nunit2 ibias reference leg2 vdd pmos_slvt l=80n nfin=4
Nunit3 ibias reference leg3 vdd pmos_slvt l=80n nfin=8
Nibias ibias ibias vss vss nmos_rvt l=20n nfin=2

* band bits inverted for the switches
Ninvert0_up band0_b b0 vdd vdd pmos_rvt l=20n nfin=1
Ninvert0_down band0_b b0 vss vss nmos_rvt l=20n nfin=1
Ninvert1_up band1_b b1 vdd vdd pmos_rvt l=20n nfin=1
Ninvert1_down band1_b b1 vss vss nmos_rvt l=20n nfin=1
Ninvert2_up band2_b b2 vdd vdd pmos_rvt l=20n nfin=1
Ninvert2_down band2_b b2 vss vss nmos_rvt l=20n nfin=1
Ninvert3_up band3_b b3 vdd vdd pmos_rvt l=20n nfin=1
Ninvert3_down band3_b b3 vss vss nmos_rvt l=20n nfin=1

* hold level, 0.56 vdd, strong only while hold is high
* At 0.56 vdd the level stays about 30 mV or more inside the fast end of the window at every corner,
* which leaves the loop some room for drift after the band search. It does not cover a drift across
* the whole temperature range, which can rail a locked loop at tt and ff and cost a relock.
* The weak divider keeps the level defined so that the open switch leaks little.
Nhold_head hold_top hold_b vdd vdd pmos_lvt l=20n nfin=24
Rhold_top hold_top hold_level {1.6k*rscale}
Rhold_bottom hold_level hold_bottom {2.05k*rscale}
Nhold_foot hold_bottom hold vss vss nmos_lvt l=20n nfin=16
Rkeep_top vdd hold_level {88k*rscale}
Rkeep_bottom hold_level vss {112k*rscale}

* hold switch, both devices see a reverse gate drive of 0.2 V or more when off
Nhold_inv_up hold_b hold vdd vdd pmos_rvt l=20n nfin=2
Nhold_inv_down hold_b hold vss vss nmos_rvt l=20n nfin=2
Nhold_pass_n vctrl hold hold_level vss nmos_lvt l=20n nfin=12
Nhold_pass_p vctrl hold_b hold_level vdd pmos_lvt l=20n nfin=12

* wire loads
Cwire_degen degen vss {0.15f*cscale*wscale}
Cwire_control control vss {0.15f*cscale*wscale}
Cwire_sink sink vss {0.15f*cscale*wscale}
Cwire_reference reference vss {0.15f*cscale*wscale}
Cwire_leg0 leg0 vss {0.15f*cscale*wscale}
Cwire_leg1 leg1 vss {0.15f*cscale*wscale}
Cwire_leg2 leg2 vss {0.15f*cscale*wscale}
Cwire_leg3 leg3 vss {0.15f*cscale*wscale}
Cwire_band0_b band0_b vss {0.15f*cscale*wscale}
Cwire_band1_b band1_b vss {0.15f*cscale*wscale}
Cwire_band2_b band2_b vss {0.15f*cscale*wscale}
Cwire_band3_b band3_b vss {0.15f*cscale*wscale}
Cwire_hold_level hold_level vss {0.15f*cscale*wscale}
Cwire_hold_top hold_top vss {0.15f*cscale*wscale}
Cwire_hold_bottom hold_bottom vss {0.15f*cscale*wscale}
Cwire_hold_b hold_b vss {0.15f*cscale*wscale}

.ends dll_bias
