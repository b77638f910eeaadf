* dll_pi_load: one interpolator phase input

.subckt dll_pi_load in vdd vss

* input stage as in dll_pi
Nin_up buf in vdd vdd pmos_lvt l=20n nfin=2
Nin_down buf in vss vss nmos_lvt l=20n nfin=2

* its two selector leaves, held off as at most codes
Nearly_n early_leaf vss buf vss nmos_lvt l=20n nfin=2
Nearly_p early_leaf vdd buf vdd pmos_lvt l=20n nfin=2
Nlate_n late_leaf vss buf vss nmos_lvt l=20n nfin=2
Nlate_p late_leaf vdd buf vdd pmos_lvt l=20n nfin=2

* wire loads
Cw_buf buf vss {0.15f*cscale*wscale}
Cw_early_leaf early_leaf vss {0.15f*cscale*wscale}
Cw_late_leaf late_leaf vss {0.15f*cscale*wscale}

.ends dll_pi_load
