* far-tap noise circuit, included by the kick and bias-point decks

.param edge=20p

* three branches in parallel, the five sections of dll_branch with their wire loads
* The end carries the three restoring inverters' input gates as one device each way, which is
* why the deck runs without offsets and serves the band search alone.
.subckt star_band_branches in vdd vss
rsection1 in node1 {4*rscale*wscale}
csection1 node1 vss {15.45f*cscale*wscale}
rsection2 node1 node2 {4*rscale*wscale}
csection2 node2 vss {15.45f*cscale*wscale}
rsection3 node2 node3 {4*rscale*wscale}
csection3 node3 vss {15.45f*cscale*wscale}
rsection4 node3 node4 {4*rscale*wscale}
csection4 node4 vss {15.45f*cscale*wscale}
rsection5 node4 node5 {4*rscale*wscale}
csection5 node5 vss {15.45f*cscale*wscale}
Ngate_up vdd node5 vdd vdd pmos_slvt l=20n nfin=12
Ngate_down vss node5 vss vss nmos_slvt l=20n nfin=12
.ends star_band_branches


* supply
vsupply vdd 0 {vdd}

* forwarded clock through the source impedance and pad, as in the star deck
.param wrap={30p-period/4}
.param width={0.364*edge/period}
.func cycle_phase(t) {(t+period-wrap)/period-floor((t+period-wrap)/period)}
.func clock_level(x) {0.5*(tanh((x-0.25)/width)-tanh((x-0.75)/width))}
bsource_p source_p 0 v={vdd}*clock_level(cycle_phase(time))
bsource_n source_n 0 v={vdd}*(1-clock_level(cycle_phase(time)))
rsource_p source_p ckin_p {100*rscale}
rsource_n source_n ckin_n {100*rscale}
cpad_p ckin_p 0 {5f*cscale*wscale}
cpad_n ckin_n 0 {5f*cscale*wscale}

* vctrl held at the lock level, then stepped once to measure the delay's slope
* The idle pump leaks tens of nA, which would pull a free loop capacitor far from the level within
* the run, so the node is held stiff and its own noise is taken through its transfer instead.
vcontrol vctrl 0 pwl(0 {vctrl_level} {step_at} {vctrl_level} {step_at+10p} {vctrl_level+vctrl_step})
cloop vctrl 0 {0.2p*cscale}
vpump_off pump_off 0 0
vpump_on pump_on 0 {vdd}
xcp pump_off pump_on pump_off pump_on vctrl ibias vdd 0 dll_cp

* hold released and band bits, through the logic's output resistance
vhold hold_drive 0 0
vbit3 b3_drive 0 {bit3*vdd}
vbit2 b2_drive 0 {bit2*vdd}
vbit1 b1_drive 0 {bit1*vdd}
vbit0 b0_drive 0 {bit0*vdd}
rhold hold_drive hold {1k*rscale}
rbit3 b3_drive b3 {1k*rscale}
rbit2 b2_drive b2 {1k*rscale}
rbit1 b1_drive b1 {1k*rscale}
rbit0 b0_drive b0 {1k*rscale}

* receiver, line and bias
xrx ckin_p ckin_n ck_p ck_n vdd 0 dll_rx
xline ck_p ck_n ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n
+ ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n ph8_p ph8_n vbn vbp b0 b1 b2 b3 vdd 0 dll_line
xbias vctrl hold ibias vbn vbp b0 b1 b2 b3 vdd 0 dll_bias

* divider input inverter on ck_p
Ndivider_up ckb ck_p vdd vdd pmos_rvt l=20n nfin=2
Ndivider_down ckb ck_p 0 0 nmos_rvt l=20n nfin=2
cwire_ckb ckb 0 {0.15f*cscale*wscale}

* ph0 to the far tap and ph8 to the replica
xdrv0 ph0_p ph0_n sp0 vdd 0 dll_drv
xdrv8 ph8_p ph8_n sp8 vdd 0 dll_drv
xbr0f sp0 tap0 vdd 0 dll_branch
xbr8r sp8 rep8 vdd 0 dll_branch
xothers0 sp0 vdd 0 star_band_branches
xothers8 sp8 vdd 0 star_band_branches

* detector and sampler inputs as monitor inverters, and the interpolator's input stage
xdetector0 tap0 vdd 0 dll_load
xsampler0 tap0 vdd 0 dll_load
xinterpolator0 tap0 vdd 0 dll_pi_load
xdetector8 rep8 vdd 0 dll_load
xsampler8 rep8 vdd 0 dll_load
xinterpolator8 rep8 vdd 0 dll_pi_load

* drivers of ph1 to ph7
xgates1 ph1_p ph1_n vdd 0 table_driver_gates
xgates2 ph2_p ph2_n vdd 0 table_driver_gates
xgates3 ph3_p ph3_n vdd 0 table_driver_gates
xgates4 ph4_p ph4_n vdd 0 table_driver_gates
xgates5 ph5_p ph5_n vdd 0 table_driver_gates
xgates6 ph6_p ph6_n vdd 0 table_driver_gates
xgates7 ph7_p ph7_n vdd 0 table_driver_gates

* wire loads on the core's nets
cw_ckp ck_p 0 {0.15f*cscale*wscale}
cw_ckn ck_n 0 {0.15f*cscale*wscale}
cw_ibias ibias 0 {0.15f*cscale*wscale}
cw_vbn vbn 0 {0.15f*cscale*wscale}

* charge kicks, one current source a node
.include kicks.inc

