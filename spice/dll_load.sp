* dll_load dummy monitor load

.subckt dll_load in vdd vss

* monitor input inverter and a copy of what it drives in the sampler
Nmonitor_p bar in vdd vdd pmos_rvt l=20n nfin=2       $ monitor input inverter
Nmonitor_n bar in vss vss nmos_rvt l=20n nfin=2
Ntrue_p true bar vdd vdd pmos_rvt l=20n nfin=2        $ as in the sampler's phase input
Ntrue_n true bar vss vss nmos_rvt l=20n nfin=2
Ncomp_p comp true vdd vdd pmos_rvt l=20n nfin=2
Ncomp_n comp true vss vss nmos_rvt l=20n nfin=2
Ntap_p tap true vdd vdd pmos_rvt l=20n nfin=2
Ntap_n tap true vss vss nmos_rvt l=20n nfin=2
Ngate_true vss true vss vss nmos_rvt l=20n nfin=2     $ stands for a sense-flop input gate
Ngate_comp vss comp vss vss nmos_rvt l=20n nfin=2

* wire loads
Cw1 bar vss {0.15f*cscale*wscale}
Cw2 true vss {0.15f*cscale*wscale}
Cw3 comp vss {0.15f*cscale*wscale}
Cw4 tap vss {0.15f*cscale*wscale}

.ends dll_load
