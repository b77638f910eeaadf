* Sampler reading a nine-phase pattern on clk_lg
.include @header@
.include @netlist@

.param period=208p
.param stage=26p
.param walk=29.25p
.param first=1n
.param tstop=@tstop@

.subckt bench_driver in out vdd vss
N1p mid in vdd vdd pmos_rvt l=20n nfin=2
N1n mid in vss vss nmos_rvt l=20n nfin=2
N2p out mid vdd vdd pmos_rvt l=20n nfin=4
N2n out mid vss vss nmos_rvt l=20n nfin=4
Cw mid vss {0.15f*cscale*wscale}
.ends bench_driver

* supplies, ramped so that the operating point is all zero
Vdd vdd 0 pwl(0 0 100p {vdd})
Vdiv vdiv 0 pwl(0 0 100p {vdd})
Vsample vsample 0 pwl(0 0 100p {vdd})

* nine phases one stage apart
Vph0 s0source 0 pulse(0 {vdd} {first+0*stage} 15p 15p {period/2-15p} {period})
Vph1 s1source 0 pulse(0 {vdd} {first+1*stage} 15p 15p {period/2-15p} {period})
Vph2 s2source 0 pulse(0 {vdd} {first+2*stage} 15p 15p {period/2-15p} {period})
Vph3 s3source 0 pulse(0 {vdd} {first+3*stage} 15p 15p {period/2-15p} {period})
Vph4 s4source 0 pulse(0 {vdd} {first+4*stage} 15p 15p {period/2-15p} {period})
Vph5 s5source 0 pulse(0 {vdd} {first+5*stage} 15p 15p {period/2-15p} {period})
Vph6 s6source 0 pulse(0 {vdd} {first+6*stage} 15p 15p {period/2-15p} {period})
Vph7 s7source 0 pulse(0 {vdd} {first+7*stage} 15p 15p {period/2-15p} {period})
Vph8 s8source 0 pulse(0 {vdd} {first+8*stage} 15p 15p {period/2-15p} {period})
Xph0 s0source ph0 vdd 0 bench_driver
Xph1 s1source ph1 vdd 0 bench_driver
Xph2 s2source ph2 vdd 0 bench_driver
Xph3 s3source ph3 vdd 0 bench_driver
Xph4 s4source ph4 vdd 0 bench_driver
Xph5 s5source ph5 vdd 0 bench_driver
Xph6 s6source ph6 vdd 0 bench_driver
Xph7 s7source ph7 vdd 0 bench_driver
Xph8 s8source ph8 vdd 0 bench_driver

* clk_lg from the divider, whose input runs slower so that each read lands later in the pattern
Vck cksource 0 pulse(0 {vdd} 0 15p 15p {period/2-15p} {period+walk/8})
Xck cksource ck vdd 0 bench_driver
Vrst rstsource 0 pwl(0 0 0.5n 0 0.52n {vdd})
Xrst rstsource rstb vdd 0 bench_driver
Xdiv ck rstb clk_lg vdiv 0 dll_div8
Clogic clk_lg 0 {4f*cscale}

* sampler and the logic inputs
Xsample ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 clk_lg s0 s1 s2 s3 s4 s5 s6 s7 s8 el win_lo win_hi vsample 0 dll_sample
Cs0 s0 0 {2f*cscale}
Cs1 s1 0 {2f*cscale}
Cs2 s2 0 {2f*cscale}
Cs3 s3 0 {2f*cscale}
Cs4 s4 0 {2f*cscale}
Cs5 s5 0 {2f*cscale}
Cs6 s6 0 {2f*cscale}
Cs7 s7 0 {2f*cscale}
Cs8 s8 0 {2f*cscale}
Cel el 0 {2f*cscale}
Clo win_lo 0 {2f*cscale}
Chi win_hi 0 {2f*cscale}

.tran 1p {tstop}
.control
set wr_singlescale
set wr_vecnames
run
wrdata pattern.txt v(clk_lg) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(s8) v(xsample.sample0) v(xsample.sample_bar0) v(xsample.clk)
.endc
.end
