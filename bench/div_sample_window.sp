* Early-late and window flops against the ph8 offset
.include @header@
.include @netlist@

.param period=208.33p
.param start=@start@
.param step=@step@
.param first=1n
.param cycles=@cycles@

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

* ph8 runs slower by one step a cycle, so its offset to ph0 walks from start
Vph0 ph0source 0 pulse(0 {vdd} {first} 15p 15p {period/2-15p} {period})
Vph8 ph8source 0 pulse(0 {vdd} {first+start} 15p 15p {period/2-15p} {period+step})
Xph0 ph0source ph0 vdd 0 bench_driver
Xph8 ph8source ph8 vdd 0 bench_driver
Xidle 0 idle vdd 0 bench_driver

* clk_lg from the divider
Vck cksource 0 pulse(0 {vdd} 0 15p 15p {period/2-15p} {period})
Xck cksource ck vdd 0 bench_driver
Vrst rstsource 0 pwl(0 0 0.5n 0 0.52n {vdd})
Xrst rstsource rstb vdd 0 bench_driver
Xdiv ck rstb clk_lg vdiv 0 dll_div8
Clogic clk_lg 0 {4f*cscale}

* sampler with ph1 to ph7 held low
Xsample ph0 idle idle idle idle idle idle idle ph8 clk_lg s0 s1 s2 s3 s4 s5 s6 s7 s8 el win_lo win_hi vsample 0 dll_sample
Cel el 0 {2f*cscale}
Clo win_lo 0 {2f*cscale}
Chi win_hi 0 {2f*cscale}

.tran 1p {first+(cycles+1)*period}
.control
set wr_singlescale
set wr_vecnames
run
wrdata window.txt v(ph0) v(ph8) v(clk_lg) v(xsample.early) v(xsample.low) v(xsample.high) v(el) v(win_lo) v(win_hi) v(xsample.clock_direct) v(xsample.xearly.sb) v(xsample.xearly.rb)
.endc
.end
