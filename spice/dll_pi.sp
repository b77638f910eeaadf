* dll_pi: lane phase interpolator

.subckt dll_pi ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 code0 code1 code2 code3 code4 code5 out vdd vss

* phase input stages, one per tap phase whatever the code
Nin0_up buf0 ph0 vdd vdd pmos_lvt l=20n nfin=2   $ small, so the tap sees 2 fins whatever the code
Nin0_down buf0 ph0 vss vss nmos_lvt l=20n nfin=2
Nin1_up buf1 ph1 vdd vdd pmos_lvt l=20n nfin=2
Nin1_down buf1 ph1 vss vss nmos_lvt l=20n nfin=2
Nin2_up buf2 ph2 vdd vdd pmos_lvt l=20n nfin=2
Nin2_down buf2 ph2 vss vss nmos_lvt l=20n nfin=2
Nin3_up buf3 ph3 vdd vdd pmos_lvt l=20n nfin=2
Nin3_down buf3 ph3 vss vss nmos_lvt l=20n nfin=2
Nin4_up buf4 ph4 vdd vdd pmos_lvt l=20n nfin=2
Nin4_down buf4 ph4 vss vss nmos_lvt l=20n nfin=2
Nin5_up buf5 ph5 vdd vdd pmos_lvt l=20n nfin=2
Nin5_down buf5 ph5 vss vss nmos_lvt l=20n nfin=2
Nin6_up buf6 ph6 vdd vdd pmos_lvt l=20n nfin=2
Nin6_down buf6 ph6 vss vss nmos_lvt l=20n nfin=2
Nin7_up buf7 ph7 vdd vdd pmos_lvt l=20n nfin=2
Nin7_down buf7 ph7 vss vss nmos_lvt l=20n nfin=2

* code complements
Ninv0_up code0b code0 vdd vdd pmos_rvt l=20n nfin=1   $ static levels, minimum size
Ninv0_down code0b code0 vss vss nmos_rvt l=20n nfin=1
Ninv1_up code1b code1 vdd vdd pmos_rvt l=20n nfin=1
Ninv1_down code1b code1 vss vss nmos_rvt l=20n nfin=1
Ninv2_up code2b code2 vdd vdd pmos_rvt l=20n nfin=1
Ninv2_down code2b code2 vss vss nmos_rvt l=20n nfin=1
Ninv3_up code3b code3 vdd vdd pmos_rvt l=20n nfin=1
Ninv3_down code3b code3 vss vss nmos_rvt l=20n nfin=1
Ninv4_up code4b code4 vdd vdd pmos_rvt l=20n nfin=1
Ninv4_down code4b code4 vss vss nmos_rvt l=20n nfin=1
Ninv5_up code5b code5 vdd vdd pmos_rvt l=20n nfin=1
Ninv5_down code5b code5 vss vss nmos_rvt l=20n nfin=1

* buffered code bits, so both polarities reach the gates through the same inverter
Nbuf0_up code0t code0b vdd vdd pmos_rvt l=20n nfin=1
Nbuf0_down code0t code0b vss vss nmos_rvt l=20n nfin=1
Nbuf1_up code1t code1b vdd vdd pmos_rvt l=20n nfin=1
Nbuf1_down code1t code1b vss vss nmos_rvt l=20n nfin=1
Nbuf2_up code2t code2b vdd vdd pmos_rvt l=20n nfin=1
Nbuf2_down code2t code2b vss vss nmos_rvt l=20n nfin=1
Nbuf3_up code3t code3b vdd vdd pmos_rvt l=20n nfin=1
Nbuf3_down code3t code3b vss vss nmos_rvt l=20n nfin=1
Nbuf4_up code4t code4b vdd vdd pmos_rvt l=20n nfin=1
Nbuf4_down code4t code4b vss vss nmos_rvt l=20n nfin=1
Nbuf5_up code5t code5b vdd vdd pmos_rvt l=20n nfin=1
Nbuf5_down code5t code5b vss vss nmos_rvt l=20n nfin=1

* early selector, phase k
Ne0_n e01 code3b buf0 vss nmos_lvt l=20n nfin=2   $ 2 fins, three in series into one inverter
Ne0_p e01 code3t buf0 vdd pmos_lvt l=20n nfin=2
Ne1_n e01 code3t buf1 vss nmos_lvt l=20n nfin=2
Ne1_p e01 code3b buf1 vdd pmos_lvt l=20n nfin=2
Ne2_n e23 code3b buf2 vss nmos_lvt l=20n nfin=2
Ne2_p e23 code3t buf2 vdd pmos_lvt l=20n nfin=2
Ne3_n e23 code3t buf3 vss nmos_lvt l=20n nfin=2
Ne3_p e23 code3b buf3 vdd pmos_lvt l=20n nfin=2
Ne4_n e45 code3b buf4 vss nmos_lvt l=20n nfin=2
Ne4_p e45 code3t buf4 vdd pmos_lvt l=20n nfin=2
Ne5_n e45 code3t buf5 vss nmos_lvt l=20n nfin=2
Ne5_p e45 code3b buf5 vdd pmos_lvt l=20n nfin=2
Ne6_n e67 code3b buf6 vss nmos_lvt l=20n nfin=2
Ne6_p e67 code3t buf6 vdd pmos_lvt l=20n nfin=2
Ne7_n e67 code3t buf7 vss nmos_lvt l=20n nfin=2
Ne7_p e67 code3b buf7 vdd pmos_lvt l=20n nfin=2
Ne01_n e03 code4b e01 vss nmos_lvt l=20n nfin=2
Ne01_p e03 code4t e01 vdd pmos_lvt l=20n nfin=2
Ne23_n e03 code4t e23 vss nmos_lvt l=20n nfin=2
Ne23_p e03 code4b e23 vdd pmos_lvt l=20n nfin=2
Ne45_n e47 code4b e45 vss nmos_lvt l=20n nfin=2
Ne45_p e47 code4t e45 vdd pmos_lvt l=20n nfin=2
Ne67_n e47 code4t e67 vss nmos_lvt l=20n nfin=2
Ne67_p e47 code4b e67 vdd pmos_lvt l=20n nfin=2
Ne03_n early_pick code5b e03 vss nmos_lvt l=20n nfin=2
Ne03_p early_pick code5t e03 vdd pmos_lvt l=20n nfin=2
Ne47_n early_pick code5t e47 vss nmos_lvt l=20n nfin=2
Ne47_p early_pick code5b e47 vdd pmos_lvt l=20n nfin=2

* late selector, the same tree with its inputs rotated by one so it picks phase k+1
Nl0_n l01 code3b buf1 vss nmos_lvt l=20n nfin=2
Nl0_p l01 code3t buf1 vdd pmos_lvt l=20n nfin=2
Nl1_n l01 code3t buf2 vss nmos_lvt l=20n nfin=2
Nl1_p l01 code3b buf2 vdd pmos_lvt l=20n nfin=2
Nl2_n l23 code3b buf3 vss nmos_lvt l=20n nfin=2
Nl2_p l23 code3t buf3 vdd pmos_lvt l=20n nfin=2
Nl3_n l23 code3t buf4 vss nmos_lvt l=20n nfin=2
Nl3_p l23 code3b buf4 vdd pmos_lvt l=20n nfin=2
Nl4_n l45 code3b buf5 vss nmos_lvt l=20n nfin=2
Nl4_p l45 code3t buf5 vdd pmos_lvt l=20n nfin=2
Nl5_n l45 code3t buf6 vss nmos_lvt l=20n nfin=2
Nl5_p l45 code3b buf6 vdd pmos_lvt l=20n nfin=2
Nl6_n l67 code3b buf7 vss nmos_lvt l=20n nfin=2
Nl6_p l67 code3t buf7 vdd pmos_lvt l=20n nfin=2
Nl7_n l67 code3t buf0 vss nmos_lvt l=20n nfin=2
Nl7_p l67 code3b buf0 vdd pmos_lvt l=20n nfin=2
Nl01_n l03 code4b l01 vss nmos_lvt l=20n nfin=2
Nl01_p l03 code4t l01 vdd pmos_lvt l=20n nfin=2
Nl23_n l03 code4t l23 vss nmos_lvt l=20n nfin=2
Nl23_p l03 code4b l23 vdd pmos_lvt l=20n nfin=2
Nl45_n l47 code4b l45 vss nmos_lvt l=20n nfin=2
Nl45_p l47 code4t l45 vdd pmos_lvt l=20n nfin=2
Nl67_n l47 code4t l67 vss nmos_lvt l=20n nfin=2
Nl67_p l47 code4b l67 vdd pmos_lvt l=20n nfin=2
Nl03_n late_pick code5b l03 vss nmos_lvt l=20n nfin=2
Nl03_p late_pick code5t l03 vdd pmos_lvt l=20n nfin=2
Nl47_n late_pick code5t l47 vss nmos_lvt l=20n nfin=2
Nl47_p late_pick code5b l47 vdd pmos_lvt l=20n nfin=2

* selector outputs to the legs' gates
* The late driver's pull-up is lvt against slvt on early. Its rising edge then lags a little at ss,
* which cancels the compression that the mix node's slow settling causes there.
Nearly_drive_up early early_pick vdd vdd pmos_slvt l=20n nfin=6   $ sharp edges into the legs
Nearly_drive_dn early early_pick vss vss nmos_lvt l=20n nfin=4
Nlate_drive_up late late_pick vdd vdd pmos_lvt l=20n nfin=7
Nlate_drive_dn late late_pick vss vss nmos_lvt l=20n nfin=4

* early legs, weight 8-w: one unit always on and binary legs where a step bit is low
Nearly_unit_en_up mix vss eu_up2 vdd pmos_slvt l=20n nfin=1   $ p legs slvt, so the mix settles high at ss
Nearly_unit_data_up eu_up2 early eu_up1 vdd pmos_slvt l=20n nfin=1
Nearly_unit_hold_up eu_up1 vss vdd vdd pmos_slvt l=20n nfin=1
Nearly_unit_en_dn mix vdd eu_dn2 vss nmos_lvt l=20n nfin=1
Nearly_unit_data_dn eu_dn2 early eu_dn1 vss nmos_lvt l=20n nfin=1   $ unit leg 1 fin, binary legs 1, 2 and 4
Nearly_unit_hold_dn eu_dn1 vdd vss vss nmos_lvt l=20n nfin=1   $ stands for the late legs' cut device
Nearly1_en_up mix code0t e1_up2 vdd pmos_slvt l=20n nfin=1
Nearly1_data_up e1_up2 early e1_up1 vdd pmos_slvt l=20n nfin=1
Nearly1_hold_up e1_up1 vss vdd vdd pmos_slvt l=20n nfin=1
Nearly1_en_dn mix code0b e1_dn2 vss nmos_lvt l=20n nfin=1
Nearly1_data_dn e1_dn2 early e1_dn1 vss nmos_lvt l=20n nfin=1
Nearly1_hold_dn e1_dn1 vdd vss vss nmos_lvt l=20n nfin=1
Nearly2_en_up mix code1t e2_up2 vdd pmos_slvt l=20n nfin=2
Nearly2_data_up e2_up2 early e2_up1 vdd pmos_slvt l=20n nfin=2
Nearly2_hold_up e2_up1 vss vdd vdd pmos_slvt l=20n nfin=2
Nearly2_en_dn mix code1b e2_dn2 vss nmos_lvt l=20n nfin=2
Nearly2_data_dn e2_dn2 early e2_dn1 vss nmos_lvt l=20n nfin=2
Nearly2_hold_dn e2_dn1 vdd vss vss nmos_lvt l=20n nfin=2
Nearly4_en_up mix code2t e4_up2 vdd pmos_slvt l=20n nfin=4
Nearly4_data_up e4_up2 early e4_up1 vdd pmos_slvt l=20n nfin=4
Nearly4_hold_up e4_up1 vss vdd vdd pmos_slvt l=20n nfin=4
Nearly4_en_dn mix code2b e4_dn2 vss nmos_lvt l=20n nfin=4
Nearly4_data_dn e4_dn2 early e4_dn1 vss nmos_lvt l=20n nfin=4
Nearly4_hold_dn e4_dn1 vdd vss vss nmos_lvt l=20n nfin=4

* late legs, weight w, cut off while early is at its new level and late still at its old one
Nlate1_en_up mix code0b l1_up2 vdd pmos_slvt l=20n nfin=1
Nlate1_cut_up l1_up2 early l1_up1 vdd pmos_slvt l=20n nfin=1
Nlate1_data_up l1_up1 late vdd vdd pmos_slvt l=20n nfin=1
Nlate1_en_dn mix code0t l1_dn2 vss nmos_lvt l=20n nfin=1
Nlate1_cut_dn l1_dn2 early l1_dn1 vss nmos_lvt l=20n nfin=1   $ off while early is low, so late never fights early
Nlate1_data_dn l1_dn1 late vss vss nmos_lvt l=20n nfin=1
Nlate2_en_up mix code1b l2_up2 vdd pmos_slvt l=20n nfin=2
Nlate2_cut_up l2_up2 early l2_up1 vdd pmos_slvt l=20n nfin=2
Nlate2_data_up l2_up1 late vdd vdd pmos_slvt l=20n nfin=2
Nlate2_en_dn mix code1t l2_dn2 vss nmos_lvt l=20n nfin=2
Nlate2_cut_dn l2_dn2 early l2_dn1 vss nmos_lvt l=20n nfin=2
Nlate2_data_dn l2_dn1 late vss vss nmos_lvt l=20n nfin=2
Nlate4_en_up mix code2b l4_up2 vdd pmos_slvt l=20n nfin=4
Nlate4_cut_up l4_up2 early l4_up1 vdd pmos_slvt l=20n nfin=4
Nlate4_data_up l4_up1 late vdd vdd pmos_slvt l=20n nfin=4
Nlate4_en_dn mix code2t l4_dn2 vss nmos_lvt l=20n nfin=4
Nlate4_cut_dn l4_dn2 early l4_dn1 vss nmos_lvt l=20n nfin=4
Nlate4_data_dn l4_dn1 late vss vss nmos_lvt l=20n nfin=4

* gate load on late, standing for the cut devices on early
Nlate_load_up vdd late vdd vdd pmos_lvt l=20n nfin=5   $ 5 fins matched the early and late edges at ss
Nlate_load_dn vss late vss vss nmos_lvt l=20n nfin=5

* mixing capacitance, slows the node so that the two edges overlap there
Nmix_cap_n vss mix vss vss nmos_lvt l=20n nfin=40   $ about 3.6 fF with its twin, not scaled by cscale
Nmix_cap_p vdd mix vdd vdd pmos_lvt l=20n nfin=40

* output to the lane
Nout_up out mix vdd vdd pmos_lvt l=20n nfin=4   $ drives the lane input
Nout_down out mix vss vss nmos_lvt l=20n nfin=4

* wire loads
Cw_buf0 buf0 vss {0.15f*cscale*wscale}
Cw_buf1 buf1 vss {0.15f*cscale*wscale}
Cw_buf2 buf2 vss {0.15f*cscale*wscale}
Cw_buf3 buf3 vss {0.15f*cscale*wscale}
Cw_buf4 buf4 vss {0.15f*cscale*wscale}
Cw_buf5 buf5 vss {0.15f*cscale*wscale}
Cw_buf6 buf6 vss {0.15f*cscale*wscale}
Cw_buf7 buf7 vss {0.15f*cscale*wscale}
Cw_code0b code0b vss {0.15f*cscale*wscale}
Cw_code1b code1b vss {0.15f*cscale*wscale}
Cw_code2b code2b vss {0.15f*cscale*wscale}
Cw_code3b code3b vss {0.15f*cscale*wscale}
Cw_code4b code4b vss {0.15f*cscale*wscale}
Cw_code5b code5b vss {0.15f*cscale*wscale}
Cw_code0t code0t vss {0.15f*cscale*wscale}
Cw_code1t code1t vss {0.15f*cscale*wscale}
Cw_code2t code2t vss {0.15f*cscale*wscale}
Cw_code3t code3t vss {0.15f*cscale*wscale}
Cw_code4t code4t vss {0.15f*cscale*wscale}
Cw_code5t code5t vss {0.15f*cscale*wscale}
Cw_e01 e01 vss {0.15f*cscale*wscale}
Cw_e23 e23 vss {0.15f*cscale*wscale}
Cw_e45 e45 vss {0.15f*cscale*wscale}
Cw_e67 e67 vss {0.15f*cscale*wscale}
Cw_e03 e03 vss {0.15f*cscale*wscale}
Cw_e47 e47 vss {0.15f*cscale*wscale}
Cw_early_pick early_pick vss {0.15f*cscale*wscale}
Cw_early early vss {0.15f*cscale*wscale}
Cw_l01 l01 vss {0.15f*cscale*wscale}
Cw_l23 l23 vss {0.15f*cscale*wscale}
Cw_l45 l45 vss {0.15f*cscale*wscale}
Cw_l67 l67 vss {0.15f*cscale*wscale}
Cw_l03 l03 vss {0.15f*cscale*wscale}
Cw_l47 l47 vss {0.15f*cscale*wscale}
Cw_late_pick late_pick vss {0.15f*cscale*wscale}
Cw_late late vss {0.15f*cscale*wscale}
Cw_mix mix vss {0.15f*cscale*wscale}

.ends dll_pi
