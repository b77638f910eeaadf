* dll_stage: capacitor-timed differential delay stage with band bank

* One phase step is two half stages in series, so that the threshold errors of two sets of devices
* average and every edge stays fast where the next input switches.
.subckt dll_stage in_p in_n out_p out_n vbn vbp b0 b1 b2 b3 vdd vss
xfirst in_p in_n mid_p mid_n vbn vbp b0 b1 b2 b3 vdd vss dll_stage_half
xsecond mid_p mid_n out_p out_n vbn vbp b0 b1 b2 b3 vdd vss dll_stage_half
Cwire_mid_p mid_p vss {0.15f*cscale*wscale}
Cwire_mid_n mid_n vss {0.15f*cscale*wscale}
.ends dll_stage

.subckt dll_stage_half in_p in_n out_p out_n vbn vbp b0 b1 b2 b3 vdd vss

* inverter pair at full gate drive
* slvt for the most overdrive, since 10 mV of threshold moves the current by about alpha 10 mV / Vov
Nup_n out_n in_p vdd vdd pmos_slvt l=20n nfin=6
Ndown_n out_n in_p vss vss nmos_slvt l=20n nfin=6
Nup_p out_p in_n vdd vdd pmos_slvt l=20n nfin=6
Ndown_p out_p in_n vss vss nmos_slvt l=20n nfin=6

* weak keeper, pulls the two halves of the edge together
Nkeep_up_p out_p out_n vdd vdd pmos_rvt l=20n nfin=1
Nkeep_down_p out_p out_n vss vss nmos_rvt l=20n nfin=1
Nkeep_up_n out_n out_p vdd vdd pmos_rvt l=20n nfin=1
Nkeep_down_n out_n out_p vss vss nmos_rvt l=20n nfin=1

* tuning capacitors behind pass devices
* A pass device passes its capacitor only over the part of the swing that its gate leaves it on,
* so a lower vbn or a higher vbp means less delay. The capacitors are ideal and scale with cscale
* like the band bank, so the tuning keeps its share of the delay at every corner.
Ntune_n_p out_p vbn tune_n_p vss nmos_slvt l=20n nfin=8
Ntune_p_p out_p vbp tune_p_p vdd pmos_slvt l=20n nfin=8
Ntune_n_n out_n vbn tune_n_n vss nmos_slvt l=20n nfin=8
Ntune_p_n out_n vbp tune_p_n vdd pmos_slvt l=20n nfin=8
Ctune_n_p tune_n_p vss {1.8f*cscale}
Ctune_p_p tune_p_p vss {1.8f*cscale}
Ctune_n_n tune_n_n vss {1.8f*cscale}
Ctune_p_n tune_p_n vss {1.8f*cscale}

* fixed load
Cfixed_p out_p vss {0.1f*cscale}
Cfixed_n out_n vss {0.1f*cscale}

* band bank on out_p, switch fins scale with the capacitor
Cbank0_p out_p plate0_p {1.44f*cscale}
Nswitch0_p plate0_p b0 vss vss nmos_rvt l=20n nfin=3
Cbank1_p out_p plate1_p {2.62f*cscale}
Nswitch1_p plate1_p b1 vss vss nmos_rvt l=20n nfin=6
Cbank2_p out_p plate2_p {5f*cscale}
Nswitch2_p plate2_p b2 vss vss nmos_rvt l=20n nfin=12
Cbank3_p out_p plate3_p {9.76f*cscale}
Nswitch3_p plate3_p b3 vss vss nmos_rvt l=20n nfin=24

* band bank on out_n
Cbank0_n out_n plate0_n {1.44f*cscale}
Nswitch0_n plate0_n b0 vss vss nmos_rvt l=20n nfin=3
Cbank1_n out_n plate1_n {2.62f*cscale}
Nswitch1_n plate1_n b1 vss vss nmos_rvt l=20n nfin=6
Cbank2_n out_n plate2_n {5f*cscale}
Nswitch2_n plate2_n b2 vss vss nmos_rvt l=20n nfin=12
Cbank3_n out_n plate3_n {9.76f*cscale}
Nswitch3_n plate3_n b3 vss vss nmos_rvt l=20n nfin=24

* wire loads
Cwire_tune_n_p tune_n_p vss {0.15f*cscale*wscale}
Cwire_tune_p_p tune_p_p vss {0.15f*cscale*wscale}
Cwire_tune_n_n tune_n_n vss {0.15f*cscale*wscale}
Cwire_tune_p_n tune_p_n vss {0.15f*cscale*wscale}
Cwire_plate0_p plate0_p vss {0.15f*cscale*wscale}
Cwire_plate1_p plate1_p vss {0.15f*cscale*wscale}
Cwire_plate2_p plate2_p vss {0.15f*cscale*wscale}
Cwire_plate3_p plate3_p vss {0.15f*cscale*wscale}
Cwire_plate0_n plate0_n vss {0.15f*cscale*wscale}
Cwire_plate1_n plate1_n vss {0.15f*cscale*wscale}
Cwire_plate2_n plate2_n vss {0.15f*cscale*wscale}
Cwire_plate3_n plate3_n vss {0.15f*cscale*wscale}

.ends dll_stage_half
