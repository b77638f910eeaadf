* dll_load: dummy monitor load

.subckt dll_load in vdd vss

* monitor input inverter
Nmonitor_p bar in vdd vdd pmos_rvt l=20n nfin=2
Nmonitor_n bar in vss vss nmos_rvt l=20n nfin=2

* gate load of the sampler's phase input on bar
* A tap sees only the input inverter and what its output carries. Gates tied as capacitors give the
* tap the same delay as the inverter chain behind it did, at a fraction of the devices.
Ngate_p vdd bar vdd vdd pmos_rvt l=20n nfin=2
Ngate_n vss bar vss vss nmos_rvt l=20n nfin=2

* wire load
Cwire_bar bar vss {0.15f*cscale*wscale}

.ends dll_load
