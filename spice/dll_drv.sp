* dll_drv: phase driver at the star centre

.subckt dll_drv in_p in_n out vdd vss

* input pair, the same small load on in_p and in_n
* slvt because the line's edge is slow here, so these devices' thresholds set most of the driver's
* spread, and more overdrive makes their edges faster
Nsense_up sense in_n vdd vdd pmos_slvt l=20n nfin=3
Nsense_down sense in_n vss vss nmos_slvt l=20n nfin=3
Nsense_b_up sense_b in_p vdd vdd pmos_slvt l=20n nfin=3
Nsense_b_down sense_b in_p vss vss nmos_slvt l=20n nfin=3

* weak cross-coupled pair, aligns the two halves of the differential edge
* Two lvt fins here fought the input pair and added to the spread.
Nalign_up sense sense_b vdd vdd pmos_rvt l=20n nfin=1
Nalign_down sense sense_b vss vss nmos_rvt l=20n nfin=1
Nalign_b_up sense_b sense vdd vdd pmos_rvt l=20n nfin=1
Nalign_b_down sense_b sense vss vss nmos_rvt l=20n nfin=1

* taper of fan-out 2, 4 and 4 from sense_b, so that every stage switches on a fast edge
Nfirst_up first sense_b vdd vdd pmos_slvt l=20n nfin=6
Nfirst_down first sense_b vss vss nmos_slvt l=20n nfin=6
Nsecond_up second first vdd vdd pmos_slvt l=20n nfin=24
Nsecond_down second first vss vss nmos_slvt l=20n nfin=24

* gates on sense tied as capacitors, so both halves see the same load
* An inverter here with nothing on its output made the line bench's transient collapse at ff -40 C.
Ntwin_up vdd sense vdd vdd pmos_slvt l=20n nfin=6
Ntwin_down vss sense vss vss nmos_slvt l=20n nfin=6

* output stage into four branches, about 100 fF
* The spine's slope sets how far the restoring inverters' thresholds move a tap, so the stage is
* sized to the power budget of drivers and branches.
Nout_up out second vdd vdd pmos_slvt l=20n nfin=96
Nout_down out second vss vss nmos_slvt l=20n nfin=96

* wire loads
Cwire_sense sense vss {0.15f*cscale*wscale}
Cwire_sense_b sense_b vss {0.15f*cscale*wscale}
Cwire_first first vss {0.15f*cscale*wscale}
Cwire_second second vss {0.15f*cscale*wscale}

.ends dll_drv
