* Early-late flop resolution near its balance point
.include @header@
.include @netlist@

.param period=208.33p
.param first=0.15n
.param offset=0

.subckt bench_driver in out vdd vss
N1p mid in vdd vdd pmos_rvt l=20n nfin=2
N1n mid in vss vss nmos_rvt l=20n nfin=2
N2p out mid vdd vdd pmos_rvt l=20n nfin=4
N2n out mid vss vss nmos_rvt l=20n nfin=4
Cw mid vss {0.15f*cscale*wscale}
.ends bench_driver

* supplies, ramped so that the operating point is all zero
Vdd vdd 0 pwl(0 0 100p {vdd})
Vsample vsample 0 pwl(0 0 100p {vdd})

* ph8 is high at the first ph0 edge and rises near the second one, offset sets its lag
Vph0 ph0source 0 pulse(0 {vdd} {first} 15p 15p {period/2-15p} {period})
Vph8 ph8source 0 pwl(0 0 20p 0 35p {vdd} {first+period/2} {vdd} {first+period/2+15p} 0 {first+period+offset} 0 {first+period+offset+15p} {vdd})
Xph0 ph0source ph0 vdd 0 bench_driver
Xph8 ph8source ph8 vdd 0 bench_driver
Xidle 0 idle vdd 0 bench_driver

* sampler with clk_lg and ph1 to ph7 held low
* The run ends after the flop has precharged, so that the latch shows the decision it holds.
Xsample ph0 idle idle idle idle idle idle idle ph8 idle s0 s1 s2 s3 s4 s5 s6 s7 s8 el win_lo win_hi vsample 0 dll_sample

.control
let lo = @low@
let hi = @high@
let n = 0
while n < @trials@
  let mid = (lo+hi)/2
  alterparam offset = $&mid
  reset
  tran 1p @tstop@
  let decided = -1
  let sense = v(xsample.xearly.sb) - v(xsample.xearly.rb)
  let spread = abs(sense)
  meas tran clock when v(xsample.clock_direct)=@half@ rise=1 from=0.26n
  meas tran decided when spread=@half@ rise=1 from=clock
  let early = v(xsample.early)
  let outcome = early[length(early)-1] - @half@
  let delay = decided - clock
  echo "trial $&mid $&delay $&outcome"
  if outcome > 0
    let lo = mid
  else
    let hi = mid
  end
  let n = n + 1
end
.endc
.end
