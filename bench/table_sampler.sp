* sampler thresholds, divider delay and sampling instant
.include table_sampler.inc
.include bench/table_loads.sp

* ph8 lags ph0 by sweep_start at the first edge and by one sweep_step more every cycle after
.param start=100p
.param edge=20p
.param release=300p
.csparam stop={start+(cycles+1)*period}

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* forwarded clock through the source impedance and pad, into the input buffer and divider
vsource_p source_p 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vsource_n source_n 0 pulse({vdd} 0 {start} {edge} {edge} {period/2-edge} {period})
rsource_p source_p ckin_p {100*rscale}
rsource_n source_n ckin_n {100*rscale}
cpad_p ckin_p vss {5f*cscale*wscale}
cpad_n ckin_n vss {5f*cscale*wscale}
xrx ckin_p ckin_n ck_p ck_n vdd vss dll_rx
vreset reset_source 0 pwl(0 0 {release} 0 {release+edge} {vdd})
rreset reset_source rstb {1k*rscale}
xdivider ck_p rstb clk_lg vdd vss dll_div8
clogic clk_lg vss {2f*cscale}

* ph0 and ph8, each through its driver and branch; the line's first stage loads ck
xstage_gates ck_p ck_n vdd vss table_driver_gates
vph0_p ph0_p 0 pulse(0 {vdd} {start+lead} {edge} {edge} {period/2-edge} {period})
vph0_n ph0_n 0 pulse({vdd} 0 {start+lead} {edge} {edge} {period/2-edge} {period})
vph8_p ph8_p 0 pulse(0 {vdd} {start+lead+sweep_start} {edge} {edge} {period/2-edge} {period+sweep_step})
vph8_n ph8_n 0 pulse({vdd} 0 {start+lead+sweep_start} {edge} {edge} {period/2-edge} {period+sweep_step})
xph0 ph0_p ph0_n tap0 vdd vss table_phase
xph8 ph8_p ph8_n tap8 vdd vss table_phase

* the other phases idle low through one driver and branch
vidle_p idle_p 0 0
vidle_n idle_n 0 {vdd}
xidle idle_p idle_n idle vdd vss table_phase

* sampler, with the detector's input gates on ph0 and ph8 as in the core
xsample tap0 idle idle idle idle idle idle idle tap8 clk_lg
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 el win_lo win_hi vdd vss dll_sample
xdetector0 tap0 vdd vss table_detector_gates
xdetector8 tap8 vdd vss table_detector_gates
cwire_clk clk_lg vss {0.15f*cscale*wscale}

.option method=trap rshunt=1e9
.control
set wr_singlescale
set wr_vecnames
tran 1p $&stop 0 2p
wrdata sampler.dat v(ckin_p) v(clk_lg) v(tap0) v(tap8) v(xsample.clk) v(xsample.true0) v(xsample.clock_direct) v(xsample.early) v(xsample.low) v(xsample.high)
rusage time
echo "sampler run complete"
quit
.endc
.end
