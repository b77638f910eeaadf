* far-tap noise: span of the far tap at one vctrl, for the lock search
.include noise.inc
.csparam stop={stop_time}
.csparam max_step={max_step}

.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 1p $&stop 0 $&max_step
wrdata span.dat v(ckin_p) v(tap0) v(ph4_p) v(ph5_p) v(ph6_p) v(ph7_p) v(rep8)
+ v(ph3_n) v(ph8_p) v(xline.xstage4.mid_p) v(xline.xstage4.mid_n)
+ v(xline.xstage4.xfirst.tune_n_p) v(xline.xstage4.xfirst.tune_p_p)
+ v(xline.xstage4.xfirst.plate0_p) v(xline.xstage4.xfirst.plate1_p)
+ v(xline.xstage4.xfirst.plate2_p) v(xline.xstage4.xfirst.plate3_p)
+ v(xrx.mid_n) v(xrx.mid_p) v(ck_p) v(xdrv8.sense_b) v(xdrv8.first) v(xdrv8.second) v(sp8)
+ v(xbr8r.wire5) v(xbr8r.restore) v(vbn) v(vbp) v(b0) v(b1) v(b2) v(b3)
rusage time
echo "span run complete"
quit
.endc
.end
