* Divider range and reset
.include @header@
.include @netlist@

.param period=@period@
.param release1=0.6n
.param assert2={release1+20*period}
.param release2={assert2+0.4n}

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

* clock and reset through drivers
Vck cksource 0 pulse(0 {vdd} 0 {period/10} {period/10} {0.4*period} {period})
Xck cksource ckdrive vdd 0 bench_driver
Vprobe ckdrive ck 0
Vrst rstsource 0 pwl(0 0 {release1} 0 {release1+20p} {vdd} {assert2} {vdd} {assert2+20p} 0 {release2} 0 {release2+20p} {vdd})
Xrst rstsource rstb vdd 0 bench_driver

* divider
Xdiv ck rstb out vdiv 0 dll_div8

* sampler clock input and logic
Nlp outb out vdd vdd pmos_rvt l=20n nfin=2
Nln outb out 0 0 nmos_rvt l=20n nfin=2
Cwl outb 0 {0.15f*cscale*wscale}
Clogic out 0 {4f*cscale}

.tran 1p {release2+24*period}
.control
set wr_singlescale
set wr_vecnames
run
wrdata div.txt v(ck) v(out) v(rstb) i(vprobe) i(vdiv)
.endc
.end
