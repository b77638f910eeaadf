* dll_rx: forwarded clock input buffer

.subckt dll_rx ckin_p ckin_n ck_p ck_n vdd vss

* input inverters
Nin_up_p mid_n ckin_p vdd vdd pmos_lvt l=20n nfin=4
Nin_down_p mid_n ckin_p vss vss nmos_lvt l=20n nfin=4
Nin_up_n mid_p ckin_n vdd vdd pmos_lvt l=20n nfin=4
Nin_down_n mid_p ckin_n vss vss nmos_lvt l=20n nfin=4

* cross-coupled pair, pulls the two edges together
Nalign_up_p mid_p mid_n vdd vdd pmos_rvt l=20n nfin=1
Nalign_down_p mid_p mid_n vss vss nmos_rvt l=20n nfin=1
Nalign_up_n mid_n mid_p vdd vdd pmos_rvt l=20n nfin=1
Nalign_down_n mid_n mid_p vss vss nmos_rvt l=20n nfin=1

* output inverters into S0 and the divider
Nout_up_p ck_p mid_n vdd vdd pmos_lvt l=20n nfin=8
Nout_down_p ck_p mid_n vss vss nmos_lvt l=20n nfin=8
Nout_up_n ck_n mid_p vdd vdd pmos_lvt l=20n nfin=8
Nout_down_n ck_n mid_p vss vss nmos_lvt l=20n nfin=8

* dummy inverter on ck_n, the same as the divider's 2-fin input inverter on ck_p
Ndummy_up dummy_b ck_n vdd vdd pmos_rvt l=20n nfin=2
Ndummy_down dummy_b ck_n vss vss nmos_rvt l=20n nfin=2
Ndummy_gates_p vdd dummy_b vdd vdd pmos_rvt l=20n nfin=4   $ the first divide-by-two's clock gates
Ndummy_gates_n vss dummy_b vss vss nmos_rvt l=20n nfin=5

* wire loads
Cwire_mid_p mid_p vss {0.15f*cscale*wscale}
Cwire_mid_n mid_n vss {0.15f*cscale*wscale}
Cwire_dummy_b dummy_b vss {0.15f*cscale*wscale}

.ends dll_rx
