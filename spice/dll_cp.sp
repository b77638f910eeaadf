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
Nsink sink sink_bias vss vss nmos_rvt l=20n nfin=24         $ set by the servo, up to 6 uA a fin at tt

* idle servo
* While both switches face the idle node, any difference between the source and the sink charges
* it, so holding idle at vctrl sets the sink to the current of this very source. The offsets of
* both devices drop out, and only the amplifier's offset times their output conductance is left.
* The servo cannot settle with one switch held on alone, because the idle node then has only one
* device, and the amplifier runs to its rail.
Rsense idle replica {5k*rscale}   $ keeps the switching kicks on idle out of the pair
Csense replica vss {10f*cscale}
Nservo_tail servo_tail ibias vss vss nmos_rvt l=20n nfin=1
Nservo_pair_a servo_fold replica servo_tail vss nmos_slvt l=20n nfin=4  $ slvt, tail alive at 0.25 V
Nservo_pair_b sink_bias vctrl servo_tail vss nmos_slvt l=20n nfin=4
Nservo_feed_a servo_fold source_bias vdd vdd pmos_rvt l=30n nfin=3  $ an eighth of the pump current, long for gain
Nservo_feed_b sink_bias source_bias vdd vdd pmos_rvt l=30n nfin=3
Nservo_mirror servo_fold servo_fold vss vss nmos_rvt l=30n nfin=2  $ near the sink's gate voltage
Nservo_load sink_bias servo_fold vss vss nmos_rvt l=30n nfin=2
Csink_bias sink_bias vss {100f*cscale}

* idle node and servo compensation
* The amplifier's output and the idle node both sit at high impedance, so the idle capacitor
* carries a series resistor whose zero gives the loop its phase margin.
Cidle idle vss {50f*cscale}            $ takes the switching kicks
Cidle_hold idle idle_zero {1p*cscale}  $ dominant pole of the servo
Ridle_zero idle_zero vss {2k*rscale}   $ zero near 80 MHz

* wire loads
Cw_source_bias source_bias vss {0.15f*cscale*wscale}
Cw_source source vss {0.15f*cscale*wscale}
Cw_sink sink vss {0.15f*cscale*wscale}
Cw_idle idle vss {0.15f*cscale*wscale}
Cw_idle_zero idle_zero vss {0.15f*cscale*wscale}
Cw_sink_bias sink_bias vss {0.15f*cscale*wscale}
Cw_replica replica vss {0.15f*cscale*wscale}
Cw_servo_tail servo_tail vss {0.15f*cscale*wscale}
Cw_servo_fold servo_fold vss {0.15f*cscale*wscale}

.ends dll_cp
