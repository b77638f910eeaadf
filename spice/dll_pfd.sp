* dll_pfd phase-frequency detector

.subckt dll_pfd ref fb en en_ck up upb dn dnb vdd vss

* monitor inputs, the same load as every other branch end
Nref_p ref_b ref vdd vdd pmos_rvt l=20n nfin=2
Nref_n ref_b ref vss vss nmos_rvt l=20n nfin=2
Nfb_p fb_b fb vdd vdd pmos_rvt l=20n nfin=2
Nfb_n fb_b fb vss vss nmos_rvt l=20n nfin=2
Nclock_b_p clock_b en_ck vdd vdd pmos_rvt l=20n nfin=2
Nclock_b_n clock_b en_ck vss vss nmos_rvt l=20n nfin=2

* up flop
* The flop fires on the falling edge of ref_b. While reset_b is low, up_block is held high and
* up_state low; up_block is released only after ref_b returns high, so one edge sets it once.
Nup_arm1 up_arm ref_b vss vss nmos_slvt l=20n nfin=2
Nup_arm2 up_block reset_b up_arm vss nmos_slvt l=20n nfin=2
Nup_hold up_block reset_b vdd vdd pmos_slvt l=20n nfin=4      $ fast clear, part of the pulse
Nup_set1 up_set ref_b vdd vdd pmos_slvt l=20n nfin=4          $ stacked, sized for a 7 ps set
Nup_set2 up_state up_block up_set vdd pmos_slvt l=20n nfin=4
Nup_clear up_state up_block vss vss nmos_slvt l=20n nfin=4

* down flop, a copy of the up flop
Ndn_arm1 dn_arm fb_b vss vss nmos_slvt l=20n nfin=2
Ndn_arm2 dn_block reset_b dn_arm vss nmos_slvt l=20n nfin=2
Ndn_hold dn_block reset_b vdd vdd pmos_slvt l=20n nfin=4
Ndn_set1 dn_set fb_b vdd vdd pmos_slvt l=20n nfin=4
Ndn_set2 dn_state dn_block dn_set vdd pmos_slvt l=20n nfin=4
Ndn_clear dn_state dn_block vss vss nmos_slvt l=20n nfin=4

* both set, two stacks with swapped inputs so that up_state and dn_state see the same load
Nboth_p1 both_b up_state vdd vdd pmos_slvt l=20n nfin=2
Nboth_p2 both_b dn_state vdd vdd pmos_slvt l=20n nfin=2
Nboth_n1 both_b up_state both_mid1 vss nmos_slvt l=20n nfin=4   $ discharges the delay gate
Nboth_n2 both_mid1 dn_state vss vss nmos_slvt l=20n nfin=4
Nboth_n3 both_b dn_state both_mid2 vss nmos_slvt l=20n nfin=4
Nboth_n4 both_mid2 up_state vss vss nmos_slvt l=20n nfin=4

* reset delay
* Load both_b with a long gate rather than wire: thin oxide at ff adds capacitance where the
* devices are fast, which narrows the spread of the pulse over corners.
Ndelay_cap vss both_b vss vss nmos_rvt l=240n nfin=13   $ sets the pulse near 31 ps at tt
Ndelay_p reset both_b vdd vdd pmos_slvt l=20n nfin=4
Ndelay_n reset both_b vss vss nmos_slvt l=20n nfin=4

* reset or disabled
Nreset_p1 reset_mid reset vdd vdd pmos_slvt l=20n nfin=12    $ series pair, only ends the reset
Nreset_p2 reset_b disable reset_mid vdd pmos_slvt l=20n nfin=12
Nreset_n1 reset_b reset vss vss nmos_slvt l=20n nfin=6        $ drives both flops' hold gates
Nreset_n2 reset_b disable vss vss nmos_slvt l=20n nfin=6

* enable flop, master transparent while en_ck is low
Nclock_p clock clock_b vdd vdd pmos_slvt l=20n nfin=1
Nclock_n clock clock_b vss vss nmos_slvt l=20n nfin=1
Nmaster_pass_n en clock_b master vss nmos_slvt l=20n nfin=1
Nmaster_pass_p en clock master vdd pmos_slvt l=20n nfin=1
Nmaster_inv_p master_b master vdd vdd pmos_slvt l=20n nfin=1
Nmaster_inv_n master_b master vss vss nmos_slvt l=20n nfin=1
Nmaster_back_p master_back master_b vdd vdd pmos_slvt l=20n nfin=1
Nmaster_back_n master_back master_b vss vss nmos_slvt l=20n nfin=1
Nmaster_keep_n master_back clock master vss nmos_slvt l=20n nfin=1
Nmaster_keep_p master_back clock_b master vdd pmos_slvt l=20n nfin=1
Nslave_pass_n master_b clock slave vss nmos_slvt l=20n nfin=1
Nslave_pass_p master_b clock_b slave vdd pmos_slvt l=20n nfin=1
Nslave_inv_p enabled slave vdd vdd pmos_slvt l=20n nfin=1
Nslave_inv_n enabled slave vss vss nmos_slvt l=20n nfin=1
Nslave_back_p slave_back enabled vdd vdd pmos_slvt l=20n nfin=1
Nslave_back_n slave_back enabled vss vss nmos_slvt l=20n nfin=1
Nslave_keep_n slave_back clock_b slave vss nmos_slvt l=20n nfin=1
Nslave_keep_p slave_back clock slave vdd pmos_slvt l=20n nfin=1

* disable unless both the sampled and the present enable are high
* A falling en therefore closes the detector at once, and the state after power-up is defined.
Ndisable_p1 disable enabled vdd vdd pmos_slvt l=20n nfin=1
Ndisable_p2 disable en vdd vdd pmos_slvt l=20n nfin=1
Ndisable_n1 disable enabled disable_mid vss nmos_slvt l=20n nfin=1
Ndisable_n2 disable_mid en vss vss nmos_slvt l=20n nfin=1

* up drivers, an inverter pair against a pass gate and inverter
* The output stages fall fast and rise slowly, so each pmos switch turns on before its partner
* turns off. The first inverter is sized so that both paths take the same time.
Nup_first_p up_mid up_state vdd vdd pmos_slvt l=20n nfin=3    $ matches the pass gate path
Nup_first_n up_mid up_state vss vss nmos_slvt l=20n nfin=3
Nup_out_p up up_mid vdd vdd pmos_slvt l=20n nfin=4    $ slow rise
Nup_out_n up up_mid vss vss nmos_slvt l=20n nfin=5    $ fast fall
Nup_pass_n up_state vdd up_pass vss nmos_slvt l=20n nfin=1
Nup_pass_p up_state vss up_pass vdd pmos_slvt l=20n nfin=1
Nupb_out_p upb up_pass vdd vdd pmos_slvt l=20n nfin=4   $ slow rise
Nupb_out_n upb up_pass vss vss nmos_slvt l=20n nfin=5   $ fast fall

* down drivers, the up drivers with the output stages mirrored for the nmos switches
* A dummy gate on dn_pass slows the idle switch's edges a little, which trims the down charge
* to the up charge. Without it, down delivers about 0.3 ps of current too much at zero offset.
Ndn_first_p dn_mid dn_state vdd vdd pmos_slvt l=20n nfin=3
Ndn_first_n dn_mid dn_state vss vss nmos_slvt l=20n nfin=3
Ndn_out_p dn dn_mid vdd vdd pmos_slvt l=20n nfin=5    $ fast rise
Ndn_out_n dn dn_mid vss vss nmos_slvt l=20n nfin=3    $ slow fall
Ndn_pass_n dn_state vdd dn_pass vss nmos_slvt l=20n nfin=1
Ndn_pass_p dn_state vss dn_pass vdd pmos_slvt l=20n nfin=1
Ndnb_out_p dnb dn_pass vdd vdd pmos_slvt l=20n nfin=5   $ fast rise
Ndnb_out_n dnb dn_pass vss vss nmos_slvt l=20n nfin=3   $ slow fall
Ndn_trim vss dn_pass vss vss nmos_slvt l=20n nfin=1

* wire loads
Cw_ref_b ref_b vss {0.15f*cscale*wscale}
Cw_fb_b fb_b vss {0.15f*cscale*wscale}
Cw_clock_b clock_b vss {0.15f*cscale*wscale}
Cw_clock clock vss {0.15f*cscale*wscale}
Cw_up_arm up_arm vss {0.15f*cscale*wscale}
Cw_up_block up_block vss {0.15f*cscale*wscale}
Cw_up_set up_set vss {0.15f*cscale*wscale}
Cw_up_state up_state vss {0.15f*cscale*wscale}
Cw_dn_arm dn_arm vss {0.15f*cscale*wscale}
Cw_dn_block dn_block vss {0.15f*cscale*wscale}
Cw_dn_set dn_set vss {0.15f*cscale*wscale}
Cw_dn_state dn_state vss {0.15f*cscale*wscale}
Cw_both_b both_b vss {0.15f*cscale*wscale}
Cw_both_mid1 both_mid1 vss {0.15f*cscale*wscale}
Cw_both_mid2 both_mid2 vss {0.15f*cscale*wscale}
Cw_reset reset vss {0.15f*cscale*wscale}
Cw_reset_mid reset_mid vss {0.15f*cscale*wscale}
Cw_reset_b reset_b vss {0.15f*cscale*wscale}
Cw_master master vss {0.15f*cscale*wscale}
Cw_master_b master_b vss {0.15f*cscale*wscale}
Cw_master_back master_back vss {0.15f*cscale*wscale}
Cw_slave slave vss {0.15f*cscale*wscale}
Cw_slave_back slave_back vss {0.15f*cscale*wscale}
Cw_enabled enabled vss {0.15f*cscale*wscale}
Cw_disable disable vss {0.15f*cscale*wscale}
Cw_disable_mid disable_mid vss {0.15f*cscale*wscale}
Cw_up_mid up_mid vss {0.15f*cscale*wscale}
Cw_up_pass up_pass vss {0.15f*cscale*wscale}
Cw_dn_mid dn_mid vss {0.15f*cscale*wscale}
Cw_dn_pass dn_pass vss {0.15f*cscale*wscale}

.ends dll_pfd
