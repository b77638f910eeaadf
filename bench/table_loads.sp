* table bench loads

* three spine branches in parallel, with their restorer gates lumped (about 0.5 fF each)
.subckt table_other_branches in vss
rsection1 in node1 {4*rscale*wscale}
csection1 node1 vss {15f*cscale*wscale}
rsection2 node1 node2 {4*rscale*wscale}
csection2 node2 vss {15f*cscale*wscale}
rsection3 node2 node3 {4*rscale*wscale}
csection3 node3 vss {15f*cscale*wscale}
rsection4 node3 node4 {4*rscale*wscale}
csection4 node4 vss {15f*cscale*wscale}
rsection5 node4 node5 {4*rscale*wscale}
csection5 node5 vss {15f*cscale*wscale}
cgates node5 vss 1.5f
.ends table_other_branches

* input inverter of dll_pfd as gates
.subckt table_detector_gates in vdd vss
Ngate_up vdd in vdd vdd pmos_rvt l=20n nfin=2
Ngate_down vss in vss vss nmos_rvt l=20n nfin=2
.ends table_detector_gates

* input gates of dll_drv
.subckt table_driver_gates in_p in_n vdd vss
Ngate_n_up vdd in_n vdd vdd pmos_slvt l=20n nfin=3
Ngate_n_down vss in_n vss vss nmos_slvt l=20n nfin=3
Ngate_p_up vdd in_p vdd vdd pmos_slvt l=20n nfin=3
Ngate_p_down vss in_p vss vss nmos_slvt l=20n nfin=3
.ends table_driver_gates

* one phase from a differential source to its far tap: driver, far branch with the interpolator's
* input stage, three other branches
.subckt table_phase source_p source_n tap vdd vss
rsource_p source_p in_p {100*rscale}
rsource_n source_n in_n {100*rscale}
xdriver in_p in_n spine vdd vss dll_drv
xbranch spine tap vdd vss dll_branch
xinterpolator tap vdd vss dll_pi_load
xother spine vss table_other_branches
cwire_tap tap vss {0.15f*cscale*wscale}
.ends table_phase
