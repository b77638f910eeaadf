* line bench circuit

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* clock source, through a series resistor into the pad
rsource_p source_p ckin_p 100
rsource_n source_n ckin_n 100
cpad_p ckin_p vss {5f*cscale*wscale}
cpad_n ckin_n vss {5f*cscale*wscale}

* input buffer and line
xrx ckin_p ckin_n ck_p ck_n vdd vss dll_rx
xline ck_p ck_n ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n
+ ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n ph8_p ph8_n vbn vbp b0 b1 b2 b3 vdd vss dll_line

* divider input inverter on ck_p, as in dll_div8
Ndivider_up divider_b ck_p vdd vdd pmos_rvt l=20n nfin=2
Ndivider_down divider_b ck_p vss vss nmos_rvt l=20n nfin=2
Ndivider_gates_p vdd divider_b vdd vdd pmos_rvt l=20n nfin=4   $ the first divide-by-two's clock gates
Ndivider_gates_n vss divider_b vss vss nmos_rvt l=20n nfin=5

* bias, hold released
xbias vctrl vss ibias vbn vbp b0 b1 b2 b3 vdd vss dll_bias

* starting guess for the operating point, with the input low every phase is low
.nodeset v(ph0_p)=0 v(ph0_n)={vdd}
.nodeset v(ph1_p)=0 v(ph1_n)={vdd}
.nodeset v(ph2_p)=0 v(ph2_n)={vdd}
.nodeset v(ph3_p)=0 v(ph3_n)={vdd}
.nodeset v(ph4_p)=0 v(ph4_n)={vdd}
.nodeset v(ph5_p)=0 v(ph5_n)={vdd}
.nodeset v(ph6_p)=0 v(ph6_n)={vdd}
.nodeset v(ph7_p)=0 v(ph7_n)={vdd}
.nodeset v(ph8_p)=0 v(ph8_n)={vdd}
.nodeset v(xline.tail_p)=0 v(xline.tail_n)={vdd}

* phase drivers
xdriver0 ph0_p ph0_n spine0 vdd vss dll_drv
xdriver1 ph1_p ph1_n spine1 vdd vss dll_drv
xdriver2 ph2_p ph2_n spine2 vdd vss dll_drv
xdriver3 ph3_p ph3_n spine3 vdd vss dll_drv
xdriver4 ph4_p ph4_n spine4 vdd vss dll_drv
xdriver5 ph5_p ph5_n spine5 vdd vss dll_drv
xdriver6 ph6_p ph6_n spine6 vdd vss dll_drv
xdriver7 ph7_p ph7_n spine7 vdd vss dll_drv
xdriver8 ph8_p ph8_n spine8 vdd vss dll_drv

* far branches and tap loads on ph0 and ph8
xspine0 spine0 tap0 vdd vss line_star
xspine8 spine8 tap8 vdd vss line_star

* equivalent of four branches on the other phases
xload1 spine1 vss line_spine_load
xload2 spine2 vss line_spine_load
xload3 spine3 vss line_spine_load
xload4 spine4 vss line_spine_load
xload5 spine5 vss line_spine_load
xload6 spine6 vss line_spine_load
xload7 spine7 vss line_spine_load

* wire loads on the bench's local nets
cwire_ck_p ck_p vss {0.15f*cscale*wscale}
cwire_ck_n ck_n vss {0.15f*cscale*wscale}
cwire_divider_b divider_b vss {0.15f*cscale*wscale}
cwire_ibias ibias vss {0.15f*cscale*wscale}
cwire_vbn vbn vss {0.15f*cscale*wscale}
cwire_vbp vbp vss {0.15f*cscale*wscale}

* the far branch with its tap loads, and the other three branches lumped as in the model's tables
.subckt line_star in tap vdd vss
xbranch in tap vdd vss dll_branch
xmonitor1 tap vdd vss line_monitor
xmonitor2 tap vdd vss line_monitor
xinterpolator tap vdd vss dll_pi_load
cwire_tap tap vss {0.15f*cscale*wscale}
xother in vss table_other_branches
.ends line_star

* four branches in parallel, with the restorer gates as 2 fF
.subckt line_spine_load in vss
rsection1 in node1 {3*rscale*wscale}
csection1 node1 vss {20f*cscale*wscale}
rsection2 node1 node2 {3*rscale*wscale}
csection2 node2 vss {20f*cscale*wscale}
rsection3 node2 node3 {3*rscale*wscale}
csection3 node3 vss {20f*cscale*wscale}
rsection4 node3 node4 {3*rscale*wscale}
csection4 node4 vss {20f*cscale*wscale}
rsection5 node4 node5 {3*rscale*wscale}
csection5 node5 vss {20f*cscale*wscale}
cgates node5 vss 2f
.ends line_spine_load
