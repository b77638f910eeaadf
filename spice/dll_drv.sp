* dll_drv: phase driver at the star centre

.subckt dll_drv in_p in_n out vdd vss

* input pair, the same small load on in_p and in_n
Nsense_up sense in_n vdd vdd pmos_lvt l=20n nfin=3
Nsense_down sense in_n vss vss nmos_lvt l=20n nfin=3
Nsense_b_up sense_b in_p vdd vdd pmos_lvt l=20n nfin=3
Nsense_b_down sense_b in_p vss vss nmos_lvt l=20n nfin=3

* cross-coupled pair, aligns the two halves of the differential edge
Nalign_up sense sense_b vdd vdd pmos_rvt l=20n nfin=1
Nalign_down sense sense_b vss vss nmos_rvt l=20n nfin=1
Nalign_b_up sense_b sense vdd vdd pmos_rvt l=20n nfin=1
Nalign_b_down sense_b sense vss vss nmos_rvt l=20n nfin=1

* second stage, with a twin on sense_b so both halves see the same load
Nmid_up mid sense vdd vdd pmos_lvt l=20n nfin=16
Nmid_down mid sense vss vss nmos_lvt l=20n nfin=16
Ntwin_up twin sense_b vdd vdd pmos_lvt l=20n nfin=16
Ntwin_down twin sense_b vss vss nmos_lvt l=20n nfin=16

* gate load on twin, the output stage's gates as capacitors
Ntwin_load_up vdd twin vdd vdd pmos_lvt l=20n nfin=64
Ntwin_load_down vss twin vss vss nmos_lvt l=20n nfin=64

* output stage into four branches, about 100 fF
Nout_up out mid vdd vdd pmos_lvt l=20n nfin=64
Nout_down out mid vss vss nmos_lvt l=20n nfin=64

* wire loads
Cwire_sense sense vss {0.15f*cscale*wscale}
Cwire_sense_b sense_b vss {0.15f*cscale*wscale}
Cwire_mid mid vss {0.15f*cscale*wscale}
Cwire_twin twin vss {0.15f*cscale*wscale}

.ends dll_drv
