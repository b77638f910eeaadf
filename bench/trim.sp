* Offset trim bench

* The wrapper deck sets period, hold, codes, warm and step and the ref trim's code sources t0 to
* t7, then includes the header, the cells and this file. Code k is held from sched+k*hold, a tenth of a period ahead of the source's
* edge, so that the bits have settled before the tap's edge and the slowest output edge still
* falls inside the slot.
.param start=100p
.param edge=20p
.param sched={start+warm*period-0.1*period}
.option method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17 rshunt=1e9

* Skip the operating point and start from zero with the arbiter's latches set to one side.
* The operating point failed at tt -40 C, with the bank's floating switch nodes and the latches.
.ic v(xarb.ref_hold)={vdd} v(xarb.fb_hold)={vdd} v(xarb.ref_won)={vdd} v(xarb.fb_won)=0

* supplies
Vdd_bench vdd 0 {vdd}
Vdd_trim vdd_trim 0 {vdd}

* spine drive, two of the project's branches from one inverter chain
.subckt bench_driver in out vdd vss
Nfirst_p mid in vdd vdd pmos_slvt l=20n nfin=4
Nfirst_n mid in vss vss nmos_slvt l=20n nfin=4
Nsecond_p out mid vdd vdd pmos_slvt l=20n nfin=12
Nsecond_n out mid vss vss nmos_slvt l=20n nfin=12
Cw_mid mid vss {0.15f*cscale*wscale}
.ends bench_driver
Vclock clock_src 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Xdriver clock_src spine vdd 0 bench_driver
Cw_spine spine 0 {0.15f*cscale*wscale}
Xbranch_ref spine tap0 vdd 0 dll_branch
Xbranch_fb spine rep8 vdd 0 dll_branch

* tap loads, the sampler's input on each
Xsample_ref tap0 vdd 0 dll_load
Xsample_fb rep8 vdd 0 dll_load
Cw_tap0 tap0 0 {0.15f*cscale*wscale}
Cw_rep8 rep8 0 {0.15f*cscale*wscale}

* trims, arbiter and detector
Xtrim_ref tap0 ref ref_mon t0 t1 t2 t3 t4 t5 t6 t7 vdd_trim 0 dll_trim
Xtrim_fb rep8 fb fb_mon 0 0 0 0 0 0 0 0 vdd 0 dll_trim
Vclk_lg clk_src 0 pulse(0 {vdd} {start+period/2} {edge} {edge} {4*period-edge} {8*period})
Xclk_lg clk_src clk_lg vdd 0 bench_driver
Xarb ref_mon fb_mon clk_lg early vdd 0 dll_arb
Xpfd ref fb 0 0 up upb dn dnb vdd 0 dll_pfd
Cw_ref ref 0 {0.15f*cscale*wscale}
Cw_fb fb 0 {0.15f*cscale*wscale}
Cw_ref_mon ref_mon 0 {0.15f*cscale*wscale}
Cw_fb_mon fb_mon 0 {0.15f*cscale*wscale}
Cw_clk_lg clk_lg 0 {0.15f*cscale*wscale}
Cw_early early 0 {0.15f*cscale*wscale}

.tran 1p {sched+codes*hold+2*step} 0 {step} uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata trim.dat v(tap0) v(ref) v(ref_mon) v(rep8) v(fb) v(fb_mon) v(xtrim_ref.early_b) v(xtrim_ref.late_b) v(xtrim_ref.upper_early) v(xtrim_ref.upper_late)
echo "trim_run = done"
.endc
