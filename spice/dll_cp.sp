* dll_cp charge pump

.subckt dll_cp up upb dn dnb vctrl ibias vdd vss

* source bias from ibias
Nref_n source_bias ibias vss vss nmos_rvt l=20n nfin=2    $ copies the 20 uA reference
Nref_p source_bias source_bias vdd vdd pmos_rvt l=20n nfin=4
Cref source_bias vdd {20f*cscale}

* pump
Nsource source source_bias vdd vdd pmos_rvt l=20n nfin=20   $ 5x the diode, about 100 uA
Nup source upb vctrl vdd pmos_slvt l=20n nfin=8
Nup_idle source up idle vdd pmos_slvt l=20n nfin=8
Ndn vctrl dn sink vss nmos_slvt l=20n nfin=8
Ndn_idle idle dnb sink vss nmos_slvt l=20n nfin=8
Nsink sink sink_bias vss vss nmos_rvt l=20n nfin=20

* replica with both switches on
Nrep_source rep_source source_bias vdd vdd pmos_rvt l=20n nfin=20
Nrep_up rep_source vss replica vdd pmos_slvt l=20n nfin=8
Nrep_dn replica vdd rep_sink vss nmos_slvt l=20n nfin=8
Nrep_sink rep_sink sink_bias vss vss nmos_rvt l=20n nfin=20

* replica amplifier, sets the sink to the source current at vctrl
Nra_tail ra_tail ibias vss vss nmos_rvt l=20n nfin=1
Nra_inp ra_mirror replica ra_tail vss nmos_slvt l=20n nfin=4
Nra_inn sink_bias vctrl ra_tail vss nmos_slvt l=20n nfin=4
Nra_mirror ra_mirror ra_mirror vdd vdd pmos_slvt l=20n nfin=2
Nra_load sink_bias ra_mirror vdd vdd pmos_slvt l=20n nfin=2
Cra sink_bias vss {200f*cscale}

* idle buffer, holds the idle node at vctrl
Nib_tail ib_tail ibias vss vss nmos_rvt l=20n nfin=1
Nib_inp ib_mirror vctrl ib_tail vss nmos_slvt l=20n nfin=4
Nib_inn idle idle ib_tail vss nmos_slvt l=20n nfin=4
Nib_mirror ib_mirror ib_mirror vdd vdd pmos_slvt l=20n nfin=2
Nib_load idle ib_mirror vdd vdd pmos_slvt l=20n nfin=2
Cib idle vss {100f*cscale}

* wire loads
Cw_source_bias source_bias vss {0.15f*cscale*wscale}
Cw_source source vss {0.15f*cscale*wscale}
Cw_sink sink vss {0.15f*cscale*wscale}
Cw_idle idle vss {0.15f*cscale*wscale}
Cw_sink_bias sink_bias vss {0.15f*cscale*wscale}
Cw_rep_source rep_source vss {0.15f*cscale*wscale}
Cw_replica replica vss {0.15f*cscale*wscale}
Cw_rep_sink rep_sink vss {0.15f*cscale*wscale}
Cw_ra_tail ra_tail vss {0.15f*cscale*wscale}
Cw_ra_mirror ra_mirror vss {0.15f*cscale*wscale}
Cw_ib_tail ib_tail vss {0.15f*cscale*wscale}
Cw_ib_mirror ib_mirror vss {0.15f*cscale*wscale}

.ends dll_cp
