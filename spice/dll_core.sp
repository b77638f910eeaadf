* jesspinedll loop core

.subckt dll_core ckin_p ckin_n hold en rstb b0 b1 b2 b3 vctrl clk_lg
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 el win_lo win_hi
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7
+ tr0 tr1 tr2 tr3 tr4 tr5 tr6 tr7 tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 early rail_lo near_lo near_hi rail_hi
+ vdd vdd_aux vss
.param cloop=0.2p

* input buffer and line
xrx ckin_p ckin_n ck_p ck_n vdd vss dll_rx
xline ck_p ck_n ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n
+ ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n ph8_p ph8_n vbn vbp b0 b1 b2 b3 vdd vss dll_line

* phase drivers at the star centre
xdrv0 ph0_p ph0_n sp0 vdd vss dll_drv
xdrv1 ph1_p ph1_n sp1 vdd vss dll_drv
xdrv2 ph2_p ph2_n sp2 vdd vss dll_drv
xdrv3 ph3_p ph3_n sp3 vdd vss dll_drv
xdrv4 ph4_p ph4_n sp4 vdd vss dll_drv
xdrv5 ph5_p ph5_n sp5 vdd vss dll_drv
xdrv6 ph6_p ph6_n sp6 vdd vss dll_drv
xdrv7 ph7_p ph7_n sp7 vdd vss dll_drv
xdrv8 ph8_p ph8_n sp8 vdd vss dll_drv

* far lane tap, on the loop supply
xbr0f sp0 tap0 vdd vss dll_branch
xbr1f sp1 tap1 vdd vss dll_branch
xbr2f sp2 tap2 vdd vss dll_branch
xbr3f sp3 tap3 vdd vss dll_branch
xbr4f sp4 tap4 vdd vss dll_branch
xbr5f sp5 tap5 vdd vss dll_branch
xbr6f sp6 tap6 vdd vss dll_branch
xbr7f sp7 tap7 vdd vss dll_branch
xbr8r sp8 rep8 vdd vss dll_branch

* other lane taps and the replica's dummies, on their own supply
xbr0a sp0 ta0 vdd_aux vss dll_branch
xbr0b sp0 tb0 vdd_aux vss dll_branch
xbr0c sp0 tc0 vdd_aux vss dll_branch
xbr1a sp1 ta1 vdd_aux vss dll_branch
xbr1b sp1 tb1 vdd_aux vss dll_branch
xbr1c sp1 tc1 vdd_aux vss dll_branch
xbr2a sp2 ta2 vdd_aux vss dll_branch
xbr2b sp2 tb2 vdd_aux vss dll_branch
xbr2c sp2 tc2 vdd_aux vss dll_branch
xbr3a sp3 ta3 vdd_aux vss dll_branch
xbr3b sp3 tb3 vdd_aux vss dll_branch
xbr3c sp3 tc3 vdd_aux vss dll_branch
xbr4a sp4 ta4 vdd_aux vss dll_branch
xbr4b sp4 tb4 vdd_aux vss dll_branch
xbr4c sp4 tc4 vdd_aux vss dll_branch
xbr5a sp5 ta5 vdd_aux vss dll_branch
xbr5b sp5 tb5 vdd_aux vss dll_branch
xbr5c sp5 tc5 vdd_aux vss dll_branch
xbr6a sp6 ta6 vdd_aux vss dll_branch
xbr6b sp6 tb6 vdd_aux vss dll_branch
xbr6c sp6 tc6 vdd_aux vss dll_branch
xbr7a sp7 ta7 vdd_aux vss dll_branch
xbr7b sp7 tb7 vdd_aux vss dll_branch
xbr7c sp7 tc7 vdd_aux vss dll_branch
xbr8a sp8 ta8 vdd_aux vss dll_branch
xbr8b sp8 tb8 vdd_aux vss dll_branch
xbr8c sp8 tc8 vdd_aux vss dll_branch

* offset trims, arbiter and detector at the far tap and the replica
* Each trim's input inverter is the tap's detector load, so the taps keep the loads they had.
xtrim_ref tap0 ref_trimmed ref_mon tr0 tr1 tr2 tr3 tr4 tr5 tr6 tr7 vdd vss dll_trim
xtrim_fb rep8 fb_trimmed fb_mon tf0 tf1 tf2 tf3 tf4 tf5 tf6 tf7 vdd vss dll_trim
xarb ref_mon fb_mon clk_lg early vdd vss dll_arb
xpfd ref_trimmed fb_trimmed en tap4 up upb dn dnb vdd vss dll_pfd

* monitors at the far tap and the replica
xsample tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 rep8 clk_lg
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 el win_lo win_hi vdd vss dll_sample

* pad far-tap phases without a detector input to two monitor inverters
xld1 tap1 vdd vss dll_load
xld2 tap2 vdd vss dll_load
xld3 tap3 vdd vss dll_load
xld5 tap5 vdd vss dll_load
xld6 tap6 vdd vss dll_load
xld7 tap7 vdd vss dll_load

* dummy monitors at the other taps
xlda0a ta0 vdd_aux vss dll_load
xlda0b ta0 vdd_aux vss dll_load
xldb0a tb0 vdd_aux vss dll_load
xldb0b tb0 vdd_aux vss dll_load
xldc0a tc0 vdd_aux vss dll_load
xldc0b tc0 vdd_aux vss dll_load
xlda1a ta1 vdd_aux vss dll_load
xlda1b ta1 vdd_aux vss dll_load
xldb1a tb1 vdd_aux vss dll_load
xldb1b tb1 vdd_aux vss dll_load
xldc1a tc1 vdd_aux vss dll_load
xldc1b tc1 vdd_aux vss dll_load
xlda2a ta2 vdd_aux vss dll_load
xlda2b ta2 vdd_aux vss dll_load
xldb2a tb2 vdd_aux vss dll_load
xldb2b tb2 vdd_aux vss dll_load
xldc2a tc2 vdd_aux vss dll_load
xldc2b tc2 vdd_aux vss dll_load
xlda3a ta3 vdd_aux vss dll_load
xlda3b ta3 vdd_aux vss dll_load
xldb3a tb3 vdd_aux vss dll_load
xldb3b tb3 vdd_aux vss dll_load
xldc3a tc3 vdd_aux vss dll_load
xldc3b tc3 vdd_aux vss dll_load
xlda4a ta4 vdd_aux vss dll_load
xlda4b ta4 vdd_aux vss dll_load
xldb4a tb4 vdd_aux vss dll_load
xldb4b tb4 vdd_aux vss dll_load
xldc4a tc4 vdd_aux vss dll_load
xldc4b tc4 vdd_aux vss dll_load
xlda5a ta5 vdd_aux vss dll_load
xlda5b ta5 vdd_aux vss dll_load
xldb5a tb5 vdd_aux vss dll_load
xldb5b tb5 vdd_aux vss dll_load
xldc5a tc5 vdd_aux vss dll_load
xldc5b tc5 vdd_aux vss dll_load
xlda6a ta6 vdd_aux vss dll_load
xlda6b ta6 vdd_aux vss dll_load
xldb6a tb6 vdd_aux vss dll_load
xldb6b tb6 vdd_aux vss dll_load
xldc6a tc6 vdd_aux vss dll_load
xldc6b tc6 vdd_aux vss dll_load
xlda7a ta7 vdd_aux vss dll_load
xlda7b ta7 vdd_aux vss dll_load
xldb7a tb7 vdd_aux vss dll_load
xldb7b tb7 vdd_aux vss dll_load
xldc7a tc7 vdd_aux vss dll_load
xldc7b tc7 vdd_aux vss dll_load
xlda8a ta8 vdd_aux vss dll_load
xlda8b ta8 vdd_aux vss dll_load
xldb8a tb8 vdd_aux vss dll_load
xldb8b tb8 vdd_aux vss dll_load
xldc8a tc8 vdd_aux vss dll_load
xldc8b tc8 vdd_aux vss dll_load

* The ph8 ends carry the interpolator input stage that every tap phase drives, so that the
* replica and its dummies stay loaded like the taps.
xpil8r rep8 vdd vss dll_pi_load
xpil8a ta8 vdd_aux vss dll_pi_load
xpil8b tb8 vdd_aux vss dll_pi_load
xpil8c tc8 vdd_aux vss dll_pi_load

* pump, loop capacitor, bias and divider
xcp up upb dn dnb vctrl ibias vdd vss dll_cp
cloop vctrl vss {cloop*cscale}
xrail vctrl rail_lo near_lo near_hi rail_hi vdd vss dll_rail
xbias vctrl hold ibias vbn vbp b0 b1 b2 b3 vdd vss dll_bias
xdiv ck_p rstb clk_lg vdd vss dll_div8

* wire load on the core's local nets
cw_ckp ck_p vss {0.15f*cscale*wscale}
cw_ckn ck_n vss {0.15f*cscale*wscale}
cw_up up vss {0.15f*cscale*wscale}
cw_upb upb vss {0.15f*cscale*wscale}
cw_dn dn vss {0.15f*cscale*wscale}
cw_dnb dnb vss {0.15f*cscale*wscale}
cw_ibias ibias vss {0.15f*cscale*wscale}
cw_vbn vbn vss {0.15f*cscale*wscale}
cw_vbp vbp vss {0.15f*cscale*wscale}
cw_clk clk_lg vss {0.15f*cscale*wscale}
cw_ref_trimmed ref_trimmed vss {0.15f*cscale*wscale}
cw_fb_trimmed fb_trimmed vss {0.15f*cscale*wscale}
cw_ref_mon ref_mon vss {0.15f*cscale*wscale}
cw_fb_mon fb_mon vss {0.15f*cscale*wscale}
.ends dll_core
