* behavioural stand-ins for the loop blocks

* These keep the transistor blocks' ports so that each can be swapped for its transistor
* version one at a time. They feed no row's bench.

.model beh_adc adc_bridge(in_low=0.34 in_high=0.36 rise_delay=0.1p fall_delay=0.1p)
.model beh_dac dac_bridge(out_low=0 out_high=0.7 t_rise=8p t_fall=8p input_load=0)
.model beh_dff d_dff(clk_delay=4p set_delay=4p reset_delay=4p data_load=0 clk_load=0 set_load=0 reset_load=0)
.model beh_and d_and(rise_delay=28p fall_delay=4p input_load=0)
.model beh_buf d_buffer(rise_delay=8p fall_delay=8p input_load=0)
.model beh_inv d_inverter(rise_delay=4p fall_delay=4p input_load=0)

.subckt dll_rx ckin_p ckin_n ck_p ck_n vdd vss
bp ckp_i vss v = {0.35}*(1+tanh((v(ckin_p)-v(ckin_n))/0.05))
bn ckn_i vss v = {0.35}*(1-tanh((v(ckin_p)-v(ckin_n))/0.05))
rp ckp_i ck_p 200
rn ckn_i ck_n 200
.ends dll_rx

* integrator stage: delay = C vdd / (2 I), I linear in vbn, C set by the band
.subckt dll_stage in_p in_n out_p out_n vbn vbp b0 b1 b2 b3 vdd vss
.param c0=2f cu=0.25f
bi vss a i = 30u*max(v(vbn)-0.12,0.01)/0.2*tanh((v(in_p)-v(in_n))/0.04)
+ / (1 + {cu/c0}*(v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3))/0.7)
+ * (v(in_p) > v(in_n) ? 1-exp(-max(0.7-v(a),0)/0.02) : 1-exp(-max(v(a),0)/0.02))
ca a vss {c0}
rdc a vss 1g
bp op vss v = 0.35*(1+tanh((v(a)-0.35)/0.03))
bn on vss v = 0.35*(1-tanh((v(a)-0.35)/0.03))
rp op out_p 500
rn on out_n 500
.ends dll_stage

.subckt dll_drv in_p in_n out vdd vss
bo o vss v = 0.35*(1+tanh((v(in_p)-v(in_n))/0.04))
ro o out 60
.ends dll_drv

.subckt dll_branch in out vdd vss
r1 in n1 {12*rscale*wscale}
c1 n1 vss {5f*cscale*wscale}
r2 n1 n2 {12*rscale*wscale}
c2 n2 vss {5f*cscale*wscale}
r3 n2 n3 {12*rscale*wscale}
c3 n3 vss {5f*cscale*wscale}
r4 n3 n4 {12*rscale*wscale}
c4 n4 vss {5f*cscale*wscale}
r5 n4 n5 {12*rscale*wscale}
c5 n5 vss {5f*cscale*wscale}
bo o vss v = 0.35*(1+tanh((v(n5)-0.35)/0.03))
ro o out 300
.ends dll_branch

.subckt dll_load in vdd vss
c1 in vss 0.3f
.ends dll_load

* Edges are found against an RC-delayed copy and set analog latches; XSPICE flops clocked from
* analog edges missed most edges here, so the detector is kept analog.
.subckt dll_pfd ref fb en en_ck up upb dn dnb vdd vss
cr ref vss 0.3f
cf fb vss 0.3f
ce en_ck vss 0.3f
* delayed copies for edge detection
brd refd0 vss v = v(ref)
rrd refd0 refd 10k
crd refd vss 1f
bfd fbd0 vss v = v(fb)
rfd fbd0 fbd 10k
cfd fbd vss 1f
bcd ckd0 vss v = v(en_ck)
rcd ckd0 ckd 10k
ccd ckd vss 1f
* enable latch, set on a rising en_ck while en is high
ben vss enq i = 1m*((v(en_ck) > 0.35 && v(ckd) < 0.35) ? (v(en) > 0.35 ? 0.7 - v(enq) : -v(enq)) : 0)
+ + 1u*(v(enq) > 0.35 ? 0.7 - v(enq) : -v(enq))
cen enq vss 1f
* up and down latches
bup vss upq i = 1m*((v(ref) > 0.35 && v(refd) < 0.35 && v(enq) > 0.35) ? 0.7 - v(upq) : 0)
+ - 1m*(v(rst) > 0.35 ? v(upq) : 0) + 1u*(v(upq) > 0.35 ? 0.7 - v(upq) : -v(upq))
cup upq vss 1f
bdn vss dnq i = 1m*((v(fb) > 0.35 && v(fbd) < 0.35 && v(enq) > 0.35) ? 0.7 - v(dnq) : 0)
+ - 1m*(v(rst) > 0.35 ? v(dnq) : 0) + 1u*(v(dnq) > 0.35 ? 0.7 - v(dnq) : -v(dnq))
cdn dnq vss 1f
* reset through a 25 ps delay
band rst0 vss v = (v(upq) > 0.35 && v(dnq) > 0.35) ? 0.7 : 0
rrs rst0 rst 25k
crs rst vss 1f
bo1 up vss v = 0.35*(1+tanh((v(upq)-0.35)/0.03))
bo2 upb vss v = 0.35*(1-tanh((v(upq)-0.35)/0.03))
bo3 dn vss v = 0.35*(1+tanh((v(dnq)-0.35)/0.03))
bo4 dnb vss v = 0.35*(1-tanh((v(dnq)-0.35)/0.03))
.ends dll_pfd

.subckt dll_cp up upb dn dnb vctrl ibias vdd vss
bcp vss vctrl i = 100u*(v(up)-v(dn))/0.7
.ends dll_cp

.subckt dll_bias vctrl hold ibias vbn vbp vdd vss
bhold vctrl vss i = v(hold)/0.7*(v(vctrl)-0.42)/2k
bvbn vbn vss v = v(vctrl)
bvbp vbp vss v = v(vdd)-v(vctrl)
* pump reference as in the transistor bias, so that the transistor pump can be swapped in
rref vdd ibias {11.5k*rscale}
Nibias ibias ibias vss vss nmos_rvt l=20n nfin=2
rdc vctrl vss 1g
.ends dll_bias

.subckt dll_div8 ck rstb out vdd vss
.model beh_tff d_tff(clk_delay=10p set_delay=10p reset_delay=10p)
aadc [ck rstb] [dck drstb] beh_adc
ainv drstb drst beh_inv
a1 one dck null drst q1 nq1 beh_tff
a2 one nq1 null drst q2 nq2 beh_tff
a3 one nq2 null drst q3 nq3 beh_tff
aone one beh_one
.model beh_one d_pullup(load=0)
adac [q3] [out] beh_dac
.ends dll_div8

.subckt dll_sample ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 clk_lg s0 s1 s2 s3 s4 s5 s6 s7 s8
+ el win_lo win_hi vdd vss
aadc [ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 clk_lg] [d0 d1 d2 d3 d4 d5 d6 d7 d8 dclk] beh_adc
af0 d0 dclk null null q0 nq0 beh_dff
af1 d1 dclk null null q1 nq1 beh_dff
af2 d2 dclk null null q2 nq2 beh_dff
af3 d3 dclk null null q3 nq3 beh_dff
af4 d4 dclk null null q4 nq4 beh_dff
af5 d5 dclk null null q5 nq5 beh_dff
af6 d6 dclk null null q6 nq6 beh_dff
af7 d7 dclk null null q7 nq7 beh_dff
af8 d8 dclk null null q8 nq8 beh_dff
ael d8 d0 null null qel nqel beh_dff
ad8 d8 d8d beh_buf
ad0 d0 d0d beh_buf
awl d8d d0 null null qwl nqwl beh_dff
awh d8 d0d null null qwh nqwh beh_dff
adac [q0 q1 q2 q3 q4 q5 q6 q7 q8 qel qwl qwh] [s0 s1 s2 s3 s4 s5 s6 s7 s8 el win_lo win_hi] beh_dac
.ends dll_sample

.subckt dll_line in_p in_n ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n
+ ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n ph8_p ph8_n vbn vbp b0 b1 b2 b3 vdd vss
xs0 in_p in_n ph0_p ph0_n vbn vbp b0 b1 b2 b3 vdd vss dll_stage
xs1 ph0_p ph0_n ph1_p ph1_n vbn vbp b0 b1 b2 b3 vdd vss dll_stage
xs2 ph1_p ph1_n ph2_p ph2_n vbn vbp b0 b1 b2 b3 vdd vss dll_stage
xs3 ph2_p ph2_n ph3_p ph3_n vbn vbp b0 b1 b2 b3 vdd vss dll_stage
xs4 ph3_p ph3_n ph4_p ph4_n vbn vbp b0 b1 b2 b3 vdd vss dll_stage
xs5 ph4_p ph4_n ph5_p ph5_n vbn vbp b0 b1 b2 b3 vdd vss dll_stage
xs6 ph5_p ph5_n ph6_p ph6_n vbn vbp b0 b1 b2 b3 vdd vss dll_stage
xs7 ph6_p ph6_n ph7_p ph7_n vbn vbp b0 b1 b2 b3 vdd vss dll_stage
xs8 ph7_p ph7_n ph8_p ph8_n vbn vbp b0 b1 b2 b3 vdd vss dll_stage
xs9 ph8_p ph8_n s9_p s9_n vbn vbp b0 b1 b2 b3 vdd vss dll_stage
.ends dll_line
