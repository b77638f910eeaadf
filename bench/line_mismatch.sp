* line mismatch bench circuit

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* clock source, through a series resistor into the pad
vsource_p source_p 0 pulse(0 {vdd} 20p 22p 22p {period/2-22p} {period})
vsource_n source_n 0 pulse({vdd} 0 20p 22p 22p {period/2-22p} {period})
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
Ndivider_gates_p vdd divider_b vdd vdd pmos_rvt l=20n nfin=4
Ndivider_gates_n vss divider_b vss vss nmos_rvt l=20n nfin=5

* bias, hold released, vctrl and band from the run's parameters
vcontrol vctrl 0 {vctrl}
vtie0 b0 0 {band0*vdd}
vtie1 b1 0 {band1*vdd}
vtie2 b2 0 {band2*vdd}
vtie3 b3 0 {band3*vdd}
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

* far tap of every phase, the other three branches as their wire load
xtap0 spine0 tap0 vdd vss mismatch_tap
xtap1 spine1 tap1 vdd vss mismatch_tap
xtap2 spine2 tap2 vdd vss mismatch_tap
xtap3 spine3 tap3 vdd vss mismatch_tap
xtap4 spine4 tap4 vdd vss mismatch_tap
xtap5 spine5 tap5 vdd vss mismatch_tap
xtap6 spine6 tap6 vdd vss mismatch_tap
xtap7 spine7 tap7 vdd vss mismatch_tap
xtap8 spine8 tap8 vdd vss mismatch_tap

* wire loads on the bench's local nets
cwire_ck_p ck_p vss {0.15f*cscale*wscale}
cwire_ck_n ck_n vss {0.15f*cscale*wscale}
cwire_divider_b divider_b vss {0.15f*cscale*wscale}
cwire_ibias ibias vss {0.15f*cscale*wscale}
cwire_vbn vbn vss {0.15f*cscale*wscale}
cwire_vbp vbp vss {0.15f*cscale*wscale}

* one real branch with two monitor loads, and three branches in parallel
.subckt mismatch_tap in tap vdd vss
xbranch in tap vdd vss dll_branch
xmonitor1 tap vdd vss dll_load
xmonitor2 tap vdd vss dll_load
cwire_tap tap vss {0.15f*cscale*wscale}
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
* the other three branches' restoring inverters, tied as gate capacitors
Ngates_up vdd node5 vdd vdd pmos_slvt l=20n nfin=12
Ngates_down vss node5 vss vss nmos_slvt l=20n nfin=12
.ends mismatch_tap
