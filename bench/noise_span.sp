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
rusage time
echo "span run complete"
quit
.endc
.end
