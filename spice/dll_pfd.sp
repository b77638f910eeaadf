* dll_pfd phase-frequency detector

.subckt dll_pfd ref fb en en_ck up upb dn dnb vdd vss

* monitor inputs, the same load as every other branch end
Nref_p ref_b ref vdd vdd pmos_rvt l=20n nfin=2
Nref_n ref_b ref vss vss nmos_rvt l=20n nfin=2
Nfb_p fb_b fb vdd vdd pmos_rvt l=20n nfin=2
Nfb_n fb_b fb vss vss nmos_rvt l=20n nfin=2
Nck_p clock_b en_ck vdd vdd pmos_rvt l=20n nfin=2
Nck_n clock_b en_ck vss vss nmos_rvt l=20n nfin=2

* up flop
* The flop fires on the falling edge of ref_b. While reset_b is low, up_block is held high and
* up_state low; up_block is released only after ref_b returns high, so one edge sets it once.
Nup_arm1 up_arm ref_b vss vss nmos_slvt l=20n nfin=2
Nup_arm2 up_block reset_b up_arm vss nmos_slvt l=20n nfin=2
Nup_hold up_block reset_b vdd vdd pmos_slvt l=20n nfin=2
Nup_set1 up_set ref_b vdd vdd pmos_slvt l=20n nfin=4   $ pmos stack sets the rising edge
Nup_set2 up_state up_block up_set vdd pmos_slvt l=20n nfin=4
Nup_clear up_state up_block vss vss nmos_slvt l=20n nfin=2

* down flop, a copy of the up flop
Ndn_arm1 dn_arm fb_b vss vss nmos_slvt l=20n nfin=2
Ndn_arm2 dn_block reset_b dn_arm vss nmos_slvt l=20n nfin=2
Ndn_hold dn_block reset_b vdd vdd pmos_slvt l=20n nfin=2
Ndn_set1 dn_set fb_b vdd vdd pmos_slvt l=20n nfin=4
Ndn_set2 dn_state dn_block dn_set vdd pmos_slvt l=20n nfin=4
Ndn_clear dn_state dn_block vss vss nmos_slvt l=20n nfin=2

* both set, two half gates with swapped inputs so that up_state and dn_state see the same load
Nboth_p1 both_b up_state vdd vdd pmos_slvt l=20n nfin=1
Nboth_p2 both_b dn_state vdd vdd pmos_slvt l=20n nfin=1
Nboth_n1 both_b up_state both_m1 vss nmos_slvt l=20n nfin=1
Nboth_n2 both_m1 dn_state vss vss nmos_slvt l=20n nfin=1
Nboth_n3 both_b dn_state both_m2 vss nmos_slvt l=20n nfin=1
Nboth_n4 both_m2 up_state vss vss nmos_slvt l=20n nfin=1

* reset delay
* A stacked slvt stage sets the delay: it spreads less over corners than rvt stages.
Ndel_p1 reset both_b del_p vdd pmos_slvt l=20n nfin=2
Ndel_p2 del_p both_b vdd vdd pmos_slvt l=20n nfin=2
Ndel_n1 reset both_b del_n vss nmos_slvt l=20n nfin=2
Ndel_n2 del_n both_b vss vss nmos_slvt l=20n nfin=2

* reset or disabled
Nrst_p1 reset_m reset vdd vdd pmos_slvt l=20n nfin=4
Nrst_p2 reset_b disable reset_m vdd pmos_slvt l=20n nfin=4
Nrst_n1 reset_b reset vss vss nmos_slvt l=20n nfin=2
Nrst_n2 reset_b disable vss vss nmos_slvt l=20n nfin=2

* enable flop, master transparent while en_ck is low
Nclk_p clock clock_b vdd vdd pmos_slvt l=20n nfin=1
Nclk_n clock clock_b vss vss nmos_slvt l=20n nfin=1
Nm_tn en clock_b master vss nmos_slvt l=20n nfin=1
Nm_tp en clock master vdd pmos_slvt l=20n nfin=1
Nm_ip master_b master vdd vdd pmos_slvt l=20n nfin=1
Nm_in master_b master vss vss nmos_slvt l=20n nfin=1
Nm_fp master_f master_b vdd vdd pmos_slvt l=20n nfin=1
Nm_fn master_f master_b vss vss nmos_slvt l=20n nfin=1
Nm_kn master_f clock master vss nmos_slvt l=20n nfin=1
Nm_kp master_f clock_b master vdd pmos_slvt l=20n nfin=1
Ns_tn master_b clock slave vss nmos_slvt l=20n nfin=1
Ns_tp master_b clock_b slave vdd pmos_slvt l=20n nfin=1
Ns_ip enabled slave vdd vdd pmos_slvt l=20n nfin=1
Ns_in enabled slave vss vss nmos_slvt l=20n nfin=1
Ns_fp slave_f enabled vdd vdd pmos_slvt l=20n nfin=1
Ns_fn slave_f enabled vss vss nmos_slvt l=20n nfin=1
Ns_kn slave_f clock_b slave vss nmos_slvt l=20n nfin=1
Ns_kp slave_f clock slave vdd pmos_slvt l=20n nfin=1

* disable unless both the sampled and the present enable are high
* A falling en therefore closes the detector at once, and the state after power-up is defined.
Ndis_p1 disable enabled vdd vdd pmos_slvt l=20n nfin=1
Ndis_p2 disable en vdd vdd pmos_slvt l=20n nfin=1
Ndis_n1 disable enabled disable_m vss nmos_slvt l=20n nfin=1
Ndis_n2 disable_m en vss vss nmos_slvt l=20n nfin=1

* up drivers, an inverter pair against a pass gate and inverter
Nupd1_p up_mid up_state vdd vdd pmos_slvt l=20n nfin=2
Nupd1_n up_mid up_state vss vss nmos_slvt l=20n nfin=2
Nupd2_p up up_mid vdd vdd pmos_slvt l=20n nfin=2   $ slow rise, the pmos switches make before they break
Nupd2_n up up_mid vss vss nmos_slvt l=20n nfin=6
Nupt_n up_state vdd up_pass vss nmos_slvt l=20n nfin=2
Nupt_p up_state vss up_pass vdd pmos_slvt l=20n nfin=2
Nupd3_p upb up_pass vdd vdd pmos_slvt l=20n nfin=2
Nupd3_n upb up_pass vss vss nmos_slvt l=20n nfin=6

* down drivers, the up drivers with the final stages mirrored
Ndnd1_p dn_mid dn_state vdd vdd pmos_slvt l=20n nfin=2
Ndnd1_n dn_mid dn_state vss vss nmos_slvt l=20n nfin=2
Ndnd2_p dn dn_mid vdd vdd pmos_slvt l=20n nfin=6   $ slow fall, the nmos switches make before they break
Ndnd2_n dn dn_mid vss vss nmos_slvt l=20n nfin=2
Ndnt_n dn_state vdd dn_pass vss nmos_slvt l=20n nfin=2
Ndnt_p dn_state vss dn_pass vdd pmos_slvt l=20n nfin=2
Ndnd3_p dnb dn_pass vdd vdd pmos_slvt l=20n nfin=6
Ndnd3_n dnb dn_pass vss vss nmos_slvt l=20n nfin=2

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
Cw_both_m1 both_m1 vss {0.15f*cscale*wscale}
Cw_both_m2 both_m2 vss {0.15f*cscale*wscale}
Cw_del_p del_p vss {0.15f*cscale*wscale}
Cw_del_n del_n vss {0.15f*cscale*wscale}
Cw_reset reset vss {0.15f*cscale*wscale}
Cw_reset_m reset_m vss {0.15f*cscale*wscale}
Cw_reset_b reset_b vss {0.15f*cscale*wscale}
Cw_master master vss {0.15f*cscale*wscale}
Cw_master_b master_b vss {0.15f*cscale*wscale}
Cw_master_f master_f vss {0.15f*cscale*wscale}
Cw_slave slave vss {0.15f*cscale*wscale}
Cw_slave_f slave_f vss {0.15f*cscale*wscale}
Cw_enabled enabled vss {0.15f*cscale*wscale}
Cw_disable disable vss {0.15f*cscale*wscale}
Cw_disable_m disable_m vss {0.15f*cscale*wscale}
Cw_up_mid up_mid vss {0.15f*cscale*wscale}
Cw_up_pass up_pass vss {0.15f*cscale*wscale}
Cw_dn_mid dn_mid vss {0.15f*cscale*wscale}
Cw_dn_pass dn_pass vss {0.15f*cscale*wscale}

.ends dll_pfd
