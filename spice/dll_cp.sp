* dll_cp charge pump

.subckt dll_cp up upb dn dnb vctrl ibias vdd vss

* source bias from ibias
Nbias_n source_bias ibias vss vss nmos_rvt l=20n nfin=2    $ copies the band-scaled reference, 7 to 32 uA at tt
Nbias_p source_bias source_bias vdd vdd pmos_slvt l=20n nfin=2    $ slvt holds source_bias near 0.3 V at tt, leaving Nbias_n its drain voltage
Csource_bias source_bias vdd {20f*cscale}

* pump
* The source runs at 3 to 12 uA a fin and the sink at 6 to 24 uA a fin (tt, band 0 to band 15),
* as dense as band 15 allows at vctrl 0.45 V and 0.665 V, so that a threshold offset moves their
* currents as little as the headroom allows.
Nsource source source_bias vdd vdd pmos_slvt l=20n nfin=12  $ 6x the diode, 40 uA (band 0) to 144 uA (band 15) at tt, 0.30 V
Nup source upb vctrl vdd pmos_slvt l=20n nfin=12
Nup_idle source up idle vdd pmos_slvt l=20n nfin=12
Ndn vctrl dn sink vss nmos_slvt l=20n nfin=8
Ndn_idle idle dnb sink vss nmos_slvt l=20n nfin=8
Nsink sink sink_bias vss vss nmos_slvt l=20n nfin=6      $ denser than the source, since no diode sets its gate

* replica with both switches on
Nreplica_source replica_source source_bias vdd vdd pmos_slvt l=20n nfin=12
Nreplica_up replica_source vss replica vdd pmos_slvt l=20n nfin=12
Nreplica_dn replica vdd replica_sink vss nmos_slvt l=20n nfin=8
Nreplica_sink replica_sink sink_bias vss vss nmos_slvt l=20n nfin=6

* replica amplifier, sets the sink to the source current at vctrl
* The pair folds into an nmos mirror at the sink's own density, so the mirror sits near the sink's
* gate voltage and the amplifier's own offset stays within 3 mV at tt (9 mV at ss). Each feed
* carries the whole tail current, twice a pair device's.
Nreplica_tail replica_tail ibias vss vss nmos_rvt l=20n nfin=4              $ twice the reference
Nreplica_pair_a replica_fold replica replica_tail vss nmos_slvt l=20n nfin=16  $ weak inversion, tail alive at 0.25 V
Nreplica_pair_b sink_bias vctrl replica_tail vss nmos_slvt l=20n nfin=16
Nreplica_feed_a replica_fold source_bias vdd vdd pmos_slvt l=20n nfin=4     $ a third of the source, twice the reference
Nreplica_feed_b sink_bias source_bias vdd vdd pmos_slvt l=20n nfin=4
Nreplica_mirror replica_fold replica_fold vss vss nmos_slvt l=20n nfin=1   $ one reference, as dense as the sink
Nreplica_load sink_bias replica_fold vss vss nmos_slvt l=20n nfin=1
Csink_bias sink_bias vss {200f*cscale}   $ dominant pole of the replica loop

* idle buffer, holds the idle node at vctrl
* The idle node takes the difference of the source and the sink, tens of percent of the pump
* current under mismatch, so the tail carries half the pump current to keep the buffer off its rails.
Nbuffer_tail buffer_tail ibias vss vss nmos_rvt l=20n nfin=6             $ three references
Nbuffer_pair_a buffer_mirror vctrl buffer_tail vss nmos_slvt l=20n nfin=16  $ weak inversion, tail alive at 0.25 V
Nbuffer_pair_b idle idle buffer_tail vss nmos_slvt l=20n nfin=16
Nbuffer_mirror buffer_mirror buffer_mirror vdd vdd pmos_slvt l=20n nfin=4
Nbuffer_load idle buffer_mirror vdd vdd pmos_slvt l=20n nfin=4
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
