* dll_cp charge pump

.subckt dll_cp up upb dn dnb vctrl ibias vdd vss

* source bias from ibias
Nbias_n source_bias ibias vss vss nmos_rvt l=20n nfin=2    $ copies the band-scaled reference, 7 to 32 uA at tt
Nbias_p source_bias source_bias vdd vdd pmos_rvt l=20n nfin=4
Csource_bias source_bias vdd {20f*cscale}

* pump
Nsource source source_bias vdd vdd pmos_rvt l=20n nfin=24   $ 6x the diode by size, 37 uA (band 0) to 140 uA (band 15) at tt, 0.35 V
Nup source upb vctrl vdd pmos_slvt l=20n nfin=12    $ wider than the nmos, weak at the top of the window
Nup_idle source up idle vdd pmos_slvt l=20n nfin=12
Ndn vctrl dn sink vss nmos_slvt l=20n nfin=8
Ndn_idle idle dnb sink vss nmos_slvt l=20n nfin=8
Nsink sink sink_bias vss vss nmos_rvt l=20n nfin=24         $ up to 6 uA a fin at tt

* replica with both switches on
Nreplica_source replica_source source_bias vdd vdd pmos_rvt l=20n nfin=24
Nreplica_up replica_source vss replica vdd pmos_slvt l=20n nfin=12
Nreplica_dn replica vdd replica_sink vss nmos_slvt l=20n nfin=8
Nreplica_sink replica_sink sink_bias vss vss nmos_rvt l=20n nfin=24

* replica amplifier, sets the sink to the source current at vctrl
* The pair folds into an nmos mirror biased to the sink's gate voltage, so the output sits near
* the mirror voltage and one stage holds the offset near 1 mV.
Nreplica_tail replica_tail ibias vss vss nmos_rvt l=20n nfin=1
Nreplica_pair_a replica_fold replica replica_tail vss nmos_slvt l=20n nfin=4  $ slvt, tail alive at 0.25 V
Nreplica_pair_b sink_bias vctrl replica_tail vss nmos_slvt l=20n nfin=4
Nreplica_feed_a replica_fold source_bias vdd vdd pmos_rvt l=30n nfin=3  $ an eighth of the pump current, long for gain
Nreplica_feed_b sink_bias source_bias vdd vdd pmos_rvt l=30n nfin=3
Nreplica_mirror replica_fold replica_fold vss vss nmos_rvt l=30n nfin=2  $ at the sink's gate voltage
Nreplica_load sink_bias replica_fold vss vss nmos_rvt l=30n nfin=2
Csink_bias sink_bias vss {200f*cscale}   $ dominant pole of the replica loop

* idle buffer, holds the idle node at vctrl
Nbuffer_tail buffer_tail ibias vss vss nmos_rvt l=20n nfin=1
Nbuffer_pair_a buffer_mirror vctrl buffer_tail vss nmos_slvt l=20n nfin=4
Nbuffer_pair_b idle idle buffer_tail vss nmos_slvt l=20n nfin=4
Nbuffer_mirror buffer_mirror buffer_mirror vdd vdd pmos_slvt l=20n nfin=2
Nbuffer_load idle buffer_mirror vdd vdd pmos_slvt l=20n nfin=2
Cidle idle vss {100f*cscale}   $ takes the switching kicks the buffer is too slow for

* wire loads
Cw_source_bias source_bias vss {0.15f*cscale*wscale}
Cw_source source vss {0.15f*cscale*wscale}
Cw_sink sink vss {0.15f*cscale*wscale}
Cw_idle idle vss {0.15f*cscale*wscale}
Cw_sink_bias sink_bias vss {0.15f*cscale*wscale}
Cw_replica_source replica_source vss {0.15f*cscale*wscale}
Cw_replica replica vss {0.15f*cscale*wscale}
Cw_replica_sink replica_sink vss {0.15f*cscale*wscale}
Cw_replica_tail replica_tail vss {0.15f*cscale*wscale}
Cw_replica_fold replica_fold vss {0.15f*cscale*wscale}
Cw_buffer_tail buffer_tail vss {0.15f*cscale*wscale}
Cw_buffer_mirror buffer_mirror vss {0.15f*cscale*wscale}

.ends dll_cp
