* lane interpolators with their clock inputs and LANE registers

* interpolators, each into its lane clock input
xpi0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 c00 c01 c02 c03 c04 c05 lane0 vdd 0 dll_pi
xpi1 ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 c10 c11 c12 c13 c14 c15 lane1 vdd_aux 0 dll_pi
xpi2 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 c20 c21 c22 c23 c24 c25 lane2 vdd_aux 0 dll_pi
xpi3 tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 c30 c31 c32 c33 c34 c35 lane3 vdd_aux 0 dll_pi
xclock0 lane0 vdd 0 lane_clock
xclock1 lane1 vdd_aux 0 lane_clock
xclock2 lane2 vdd_aux 0 lane_clock
xclock3 lane3 vdd_aux 0 lane_clock

* LANE registers
* With stepping at 1, lane L counts from code 16 L through 16 L + 16, one code every hold from its
* own code_start, and lane 3 ends on code 0, so every step is taken within one lane. With stepping
* at 0 every code is 0. Bits 0 to 3 count as square waves, and bits 4 and 5 change at the carry.
* Every lane starts at code 0 and moves to code 16 L at its code_start, because the operating
* point with lanes 1 to 3 at their first codes failed at ff.
.param carry0={code_start0+16*hold}
.param carry1={code_start1+16*hold}
.param carry2={code_start2+16*hold}
.param carry3={code_start3+16*hold}
vcode00 c00 0 pulse(0 {stepping*vdd} {code_start0+hold} {code_edge} {code_edge} {hold-code_edge} {2*hold})
vcode01 c01 0 pulse(0 {stepping*vdd} {code_start0+2*hold} {code_edge} {code_edge} {2*hold-code_edge} {4*hold})
vcode02 c02 0 pulse(0 {stepping*vdd} {code_start0+4*hold} {code_edge} {code_edge} {4*hold-code_edge} {8*hold})
vcode03 c03 0 pulse(0 {stepping*vdd} {code_start0+8*hold} {code_edge} {code_edge} {8*hold-code_edge} {16*hold})
vcode04 c04 0 pwl(0 0 {carry0} 0 {carry0+code_edge} {stepping*vdd})
vcode05 c05 0 0
vcode10 c10 0 pulse(0 {stepping*vdd} {code_start1+hold} {code_edge} {code_edge} {hold-code_edge} {2*hold})
vcode11 c11 0 pulse(0 {stepping*vdd} {code_start1+2*hold} {code_edge} {code_edge} {2*hold-code_edge} {4*hold})
vcode12 c12 0 pulse(0 {stepping*vdd} {code_start1+4*hold} {code_edge} {code_edge} {4*hold-code_edge} {8*hold})
vcode13 c13 0 pulse(0 {stepping*vdd} {code_start1+8*hold} {code_edge} {code_edge} {8*hold-code_edge} {16*hold})
vcode14 c14 0 pwl(0 0 {code_start1} 0 {code_start1+code_edge} {stepping*vdd} {carry1} {stepping*vdd} {carry1+code_edge} 0)
vcode15 c15 0 pwl(0 0 {carry1} 0 {carry1+code_edge} {stepping*vdd})
vcode20 c20 0 pulse(0 {stepping*vdd} {code_start2+hold} {code_edge} {code_edge} {hold-code_edge} {2*hold})
vcode21 c21 0 pulse(0 {stepping*vdd} {code_start2+2*hold} {code_edge} {code_edge} {2*hold-code_edge} {4*hold})
vcode22 c22 0 pulse(0 {stepping*vdd} {code_start2+4*hold} {code_edge} {code_edge} {4*hold-code_edge} {8*hold})
vcode23 c23 0 pulse(0 {stepping*vdd} {code_start2+8*hold} {code_edge} {code_edge} {8*hold-code_edge} {16*hold})
vcode24 c24 0 pwl(0 0 {carry2} 0 {carry2+code_edge} {stepping*vdd})
vcode25 c25 0 pwl(0 0 {code_start2} 0 {code_start2+code_edge} {stepping*vdd})
vcode30 c30 0 pulse(0 {stepping*vdd} {code_start3+hold} {code_edge} {code_edge} {hold-code_edge} {2*hold})
vcode31 c31 0 pulse(0 {stepping*vdd} {code_start3+2*hold} {code_edge} {code_edge} {2*hold-code_edge} {4*hold})
vcode32 c32 0 pulse(0 {stepping*vdd} {code_start3+4*hold} {code_edge} {code_edge} {4*hold-code_edge} {8*hold})
vcode33 c33 0 pulse(0 {stepping*vdd} {code_start3+8*hold} {code_edge} {code_edge} {8*hold-code_edge} {16*hold})
vcode34 c34 0 pwl(0 0 {code_start3} 0 {code_start3+code_edge} {stepping*vdd} {carry3} {stepping*vdd} {carry3+code_edge} 0)
vcode35 c35 0 pwl(0 0 {code_start3} 0 {code_start3+code_edge} {stepping*vdd} {carry3} {stepping*vdd} {carry3+code_edge} 0)

* Start the lane clocks at the levels of the clock's low phase
.ic v(lane0)=0 v(lane1)=0 v(lane2)=0 v(lane3)=0
.ic v(xclock0.inner)={vdd} v(xclock1.inner)={vdd} v(xclock2.inner)={vdd} v(xclock3.inner)={vdd}
.ic v(xclock0.clock)=0 v(xclock1.clock)=0 v(xclock2.clock)=0 v(xclock3.clock)=0
