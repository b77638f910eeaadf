* dll_branch: spine branch with restoring inverters

.subckt dll_branch in out vdd vss

* five RC sections, 60 ohm and 25 fF in all
Rwire1 in wire1 {12*rscale*wscale}
Cwire1 wire1 vss {5f*cscale*wscale}
Rwire2 wire1 wire2 {12*rscale*wscale}
Cwire2 wire2 vss {5f*cscale*wscale}
Rwire3 wire2 wire3 {12*rscale*wscale}
Cwire3 wire3 vss {5f*cscale*wscale}
Rwire4 wire3 wire4 {12*rscale*wscale}
Cwire4 wire4 vss {5f*cscale*wscale}
Rwire5 wire4 wire5 {12*rscale*wscale}
Cwire5 wire5 vss {5f*cscale*wscale}

* restoring inverters
* The first decides on the spine's slow edge, so it is slvt and strong for its load: its output
* then switches while its input is still near the switching point, where one device's threshold
* counts least.
Nrestore_up restore wire5 vdd vdd pmos_slvt l=20n nfin=4
Nrestore_down restore wire5 vss vss nmos_slvt l=20n nfin=4
Nout_up out restore vdd vdd pmos_slvt l=20n nfin=6
Nout_down out restore vss vss nmos_slvt l=20n nfin=6

* wire loads
Cload_wire1 wire1 vss {0.15f*cscale*wscale}
Cload_wire2 wire2 vss {0.15f*cscale*wscale}
Cload_wire3 wire3 vss {0.15f*cscale*wscale}
Cload_wire4 wire4 vss {0.15f*cscale*wscale}
Cload_wire5 wire5 vss {0.15f*cscale*wscale}
Cload_restore restore vss {0.15f*cscale*wscale}

.ends dll_branch
