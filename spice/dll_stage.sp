* dll_stage: starved differential delay stage with band bank

.subckt dll_stage in_p in_n out_p out_n vbn vbp b0 b1 b2 b3 vdd vss

* out_n side, inverts in_p
* heads and feet at four times minimum length for flicker, 24 fins against 32 in the bias diodes
* lvt inverters keep enough overdrive at ss that the delay holds against the supply
Nhead_n head_n vbp vdd vdd pmos_slvt l=80n nfin=24
Nup_n out_n in_p head_n vdd pmos_lvt l=20n nfin=6
Ndown_n out_n in_p foot_n vss nmos_lvt l=20n nfin=6
Nfoot_n foot_n vbn vss vss nmos_slvt l=80n nfin=24

* out_p side, inverts in_n
Nhead_p head_p vbp vdd vdd pmos_slvt l=80n nfin=24
Nup_p out_p in_n head_p vdd pmos_lvt l=20n nfin=6
Ndown_p out_p in_n foot_p vss nmos_lvt l=20n nfin=6
Nfoot_p foot_p vbn vss vss nmos_slvt l=80n nfin=24

* weak keeper, one fin against the starved branches
Nkeep_up_p out_p out_n vdd vdd pmos_rvt l=20n nfin=1
Nkeep_down_p out_p out_n vss vss nmos_rvt l=20n nfin=1
Nkeep_up_n out_n out_p vdd vdd pmos_rvt l=20n nfin=1
Nkeep_down_n out_n out_p vss vss nmos_rvt l=20n nfin=1

* band bank on out_p, switch fins scale with the capacitor
Cbank0_p out_p plate0_p {0.55f*cscale}
Nswitch0_p plate0_p b0 vss vss nmos_rvt l=20n nfin=1
Cbank1_p out_p plate1_p {1.1f*cscale}
Nswitch1_p plate1_p b1 vss vss nmos_rvt l=20n nfin=2
Cbank2_p out_p plate2_p {2.2f*cscale}
Nswitch2_p plate2_p b2 vss vss nmos_rvt l=20n nfin=4
Cbank3_p out_p plate3_p {4.4f*cscale}
Nswitch3_p plate3_p b3 vss vss nmos_rvt l=20n nfin=8

* band bank on out_n
Cbank0_n out_n plate0_n {0.55f*cscale}
Nswitch0_n plate0_n b0 vss vss nmos_rvt l=20n nfin=1
Cbank1_n out_n plate1_n {1.1f*cscale}
Nswitch1_n plate1_n b1 vss vss nmos_rvt l=20n nfin=2
Cbank2_n out_n plate2_n {2.2f*cscale}
Nswitch2_n plate2_n b2 vss vss nmos_rvt l=20n nfin=4
Cbank3_n out_n plate3_n {4.4f*cscale}
Nswitch3_n plate3_n b3 vss vss nmos_rvt l=20n nfin=8

* wire loads
Cwire_head_n head_n vss {0.15f*cscale*wscale}
Cwire_foot_n foot_n vss {0.15f*cscale*wscale}
Cwire_head_p head_p vss {0.15f*cscale*wscale}
Cwire_foot_p foot_p vss {0.15f*cscale*wscale}
Cwire_plate0_p plate0_p vss {0.15f*cscale*wscale}
Cwire_plate1_p plate1_p vss {0.15f*cscale*wscale}
Cwire_plate2_p plate2_p vss {0.15f*cscale*wscale}
Cwire_plate3_p plate3_p vss {0.15f*cscale*wscale}
Cwire_plate0_n plate0_n vss {0.15f*cscale*wscale}
Cwire_plate1_n plate1_n vss {0.15f*cscale*wscale}
Cwire_plate2_n plate2_n vss {0.15f*cscale*wscale}
Cwire_plate3_n plate3_n vss {0.15f*cscale*wscale}

.ends dll_stage
