* lane clock input

.subckt lane_clock in vdd vss
Nfirst_up inner in vdd vdd pmos_lvt l=20n nfin=4
Nfirst_down inner in vss vss nmos_lvt l=20n nfin=4
Nsecond_up clock inner vdd vdd pmos_lvt l=20n nfin=12
Nsecond_down clock inner vss vss nmos_lvt l=20n nfin=12

* route from the interpolator, and the inner net
Cw_in in vss {1f*cscale*wscale}
Cw_inner inner vss {0.15f*cscale*wscale}
.ends lane_clock
