* PFD and pump transient bench

* The wrapper deck sets period, offset (fb edge after ref edge), vstart, cycles and measured,
* then includes the header, the cells and this file.
.param start=100p
.param edge=20p
.param enable_at={start+1.75*period}
.param rref=11.5k

* Give every node a 10 G path to ground and start the bias nodes near their levels: without
* them the operating point fails at -40 C.
.option rshunt=1e10
.nodeset v(ibias)=0.47 v(xcp.source_bias)=0.33 v(xcp.sink_bias)=0.4 v(xcp.idle)={vstart}
.option method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17

* supplies, split to read each block's power
Vdd_pfd vdd_pfd 0 {vdd}
Vdd_cp vdd_cp 0 {vdd}
Vdd_bench vdd 0 {vdd}
Vdd_ref vdd_ref 0 {vdd}

* ibias reference, stands in for the diode in dll_bias
Rref vdd_ref ibias {rref*rscale}
Nref ibias ibias 0 0 nmos_rvt l=20n nfin=2

* clock drivers, the same chain for ref, fb and en_ck
.subckt bench_driver in out vdd vss
Nfirst_p mid in vdd vdd pmos_rvt l=20n nfin=2
Nfirst_n mid in vss vss nmos_rvt l=20n nfin=2
Nsecond_p out mid vdd vdd pmos_rvt l=20n nfin=4    $ a tap's restoring inverter
Nsecond_n out mid vss vss nmos_rvt l=20n nfin=4
Cw_mid mid vss {0.15f*cscale*wscale}
.ends bench_driver

Vref_src ref_src 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Vfb_src fb_src 0 pulse(0 {vdd} {start+offset} {edge} {edge} {period/2-edge} {period})
Vclock_src clock_src 0 pulse(0 {vdd} {start+period/2} {edge} {edge} {period/2-edge} {period})
Ven_src en_src 0 pwl(0 0 {enable_at} 0 {enable_at+edge} {vdd})
Xref_driver ref_src ref vdd 0 bench_driver
Xfb_driver fb_src fb vdd 0 bench_driver
Xclock_driver clock_src en_ck vdd 0 bench_driver
Xen_driver en_src en vdd 0 bench_driver
Cw_ref ref 0 {0.15f*cscale*wscale}
Cw_fb fb 0 {0.15f*cscale*wscale}
Cw_en_ck en_ck 0 {0.15f*cscale*wscale}
Cw_en en 0 {0.15f*cscale*wscale}

* blocks
Xpfd ref fb en en_ck up upb dn dnb vdd_pfd 0 dll_pfd
Xcp up upb dn dnb vctrl_pump ibias vdd_cp 0 dll_cp
Cw_up up 0 {0.15f*cscale*wscale}
Cw_upb upb 0 {0.15f*cscale*wscale}
Cw_dn dn 0 {0.15f*cscale*wscale}
Cw_dnb dnb 0 {0.15f*cscale*wscale}

* loop capacitor and the vctrl gates of dll_bias, behind a sense source
Vsense vctrl_pump vctrl 0
Cloop vctrl 0 {0.5p*cscale}
Cw_vctrl vctrl 0 {0.15f*cscale*wscale}
Nbias_load1 0 vctrl 0 0 nmos_rvt l=20n nfin=4
Nbias_load2 0 vctrl 0 0 nmos_rvt l=20n nfin=4
.ic v(vctrl)={vstart}

.tran 1p {start+(cycles+0.5)*period}

* enable, the first en_ck edge after en rises
.param open_at={start+2.5*period}
.meas tran t_open when v(en_ck)={vdd/2} rise=1 td={enable_at}
.meas tran up_before_open max v(up) from=0 to={open_at}
.meas tran dn_before_open max v(dn) from=0 to={open_at}
.meas tran t_first_up when v(up)={vdd/2} rise=1
.meas tran t_first_dn when v(dn)={vdd/2} rise=1
.meas tran t_first_ref when v(ref)={vdd/2} rise=1 td={open_at}
.meas tran t_first_fb when v(fb)={vdd/2} rise=1 td={open_at}

* pulses in the last cycle
.param last={start+(cycles-1)*period}
.meas tran up_rise when v(up)={vdd/2} rise=1 td={last}
.meas tran up_fall when v(up)={vdd/2} fall=1 td={last}
.meas tran upb_fall when v(upb)={vdd/2} fall=1 td={last}
.meas tran upb_rise when v(upb)={vdd/2} rise=1 td={last}
.meas tran dn_rise when v(dn)={vdd/2} rise=1 td={last}
.meas tran dn_fall when v(dn)={vdd/2} fall=1 td={last}
.meas tran dnb_fall when v(dnb)={vdd/2} fall=1 td={last}
.meas tran dnb_rise when v(dnb)={vdd/2} rise=1 td={last}

* charge into vctrl over the measured cycles
.param q_from={start+(cycles-1-measured)*period+period/2}
.param q_to={start+(cycles-1)*period+period/2}
.meas tran charge integ i(Vsense) from=q_from to=q_to
.meas tran vctrl_mean avg v(vctrl) from=q_from to=q_to

* supply currents over the measured cycles
.meas tran i_pfd avg i(Vdd_pfd) from=q_from to=q_to
.meas tran i_cp avg i(Vdd_cp) from=q_from to=q_to
.meas tran i_ref avg i(Vdd_ref) from=q_from to=q_to
