* far-tap noise: charge kicks in one transient
.include noise.inc
.csparam stop={stop_time}
.csparam max_step={max_step}

.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 1p $&stop 0 $&max_step
wrdata kicks.dat v(ckin_p) v(rep8)
rusage time
echo "kick run complete"
quit
.endc
.end
