* Offset arbiter bench

* The wrapper deck sets period, warm, cycles and step, and includes fb_source.inc, which holds
* the fb source with one skew a cycle after warm cycles at the first skew.
.param start=100p
.param edge=20p
.option method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17 rshunt=1e9

* Start the arbiter's latches on one side: left open, the operating point fails.
.nodeset v(xarb.ref_hold)={vdd} v(xarb.fb_hold)={vdd} v(xarb.ref_won)={vdd} v(xarb.fb_won)=0

* supplies
Vdd_bench vdd 0 {vdd}

* spine drive, one inverter chain and branch for each tap
.subckt bench_driver in out vdd vss
Nfirst_p mid in vdd vdd pmos_slvt l=20n nfin=4
Nfirst_n mid in vss vss nmos_slvt l=20n nfin=4
Nsecond_p out mid vdd vdd pmos_slvt l=20n nfin=12
Nsecond_n out mid vss vss nmos_slvt l=20n nfin=12
Cw_mid mid vss {0.15f*cscale*wscale}
.ends bench_driver
Vref_src ref_src 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
.include fb_source.inc
Xref_driver ref_src ref_spine vdd 0 bench_driver
Xfb_driver fb_src fb_spine vdd 0 bench_driver
Cw_ref_spine ref_spine 0 {0.15f*cscale*wscale}
Cw_fb_spine fb_spine 0 {0.15f*cscale*wscale}
Xbranch_ref ref_spine tap0 vdd 0 dll_branch
Xbranch_fb fb_spine rep8 vdd 0 dll_branch

* tap loads, the sampler's input on each
Xsample_ref tap0 vdd 0 dll_load
Xsample_fb rep8 vdd 0 dll_load
Cw_tap0 tap0 0 {0.15f*cscale*wscale}
Cw_rep8 rep8 0 {0.15f*cscale*wscale}

* trims at code 0, arbiter and detector
* clk_lg runs an eighth of a period slower than the input divided by eight, so that its edge
* walks across the decisions of the sweep.
Xtrim_ref tap0 ref ref_mon 0 0 0 0 0 0 0 0 vdd 0 dll_trim
Xtrim_fb rep8 fb fb_mon 0 0 0 0 0 0 0 0 vdd 0 dll_trim
Vclk_lg clk_src 0 pulse(0 {vdd} {start+period/2} {edge} {edge} {4.0625*period-edge} {8.125*period})
Xclk_lg clk_src clk_lg vdd 0 bench_driver
Xarb ref_mon fb_mon clk_lg early vdd 0 dll_arb
Xpfd ref fb 0 0 up upb dn dnb vdd 0 dll_pfd
Cw_ref ref 0 {0.15f*cscale*wscale}
Cw_fb fb 0 {0.15f*cscale*wscale}
Cw_ref_mon ref_mon 0 {0.15f*cscale*wscale}
Cw_fb_mon fb_mon 0 {0.15f*cscale*wscale}
Cw_clk_lg clk_lg 0 {0.15f*cscale*wscale}
Cw_early early 0 {0.15f*cscale*wscale}

.tran 1p {start+(warm+cycles+0.5)*period} 0 {step}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata arb.dat v(tap0) v(rep8) v(ref_mon) v(fb_mon) v(xarb.fb_won) v(early) v(clk_lg)
echo "arb_run = done"
.endc
