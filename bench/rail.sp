* Rail check thresholds on a vctrl ramp up and down

* Takes settle and ramp (s), vlow, vhigh, ripple (V pp) and ripple_freq from the driver.
.param half={vdd/2}
.param cloop_ref={0.2p*cscale}
.csparam stop={settle+2*ramp}
.csparam settle={settle}
.csparam cloop_ref={cloop_ref}
.csparam centre_start={settle+ramp*(half-0.004-vlow)/(vhigh-vlow)}
.csparam centre_end={settle+ramp*(half+0.004-vlow)/(vhigh-vlow)}

* supply and stimulus
* The supply rises from zero before the ramp starts, because the operating point with the flags'
* loops closed often fails to converge while the one at zero supply always does. The rise is an
* exponential, since the corner of a piecewise-linear rise ends some ff runs in a time step too small.
Vsupply vdd 0 exp(0 {vdd} 0 {settle/12} 1 {settle/12})
Vhalf half 0 {half}
Vramp ramp 0 pwl(0 {vlow} {settle} {vlow} {settle+ramp} {vhigh} {settle+2*ramp} {vlow})
Vripple vctrl ramp sin(0 {ripple/2} {ripple_freq})

* cell and the logic's flop inputs
Xrail vctrl rail_lo near_lo near_hi rail_hi vdd 0 dll_rail
Crail_lo rail_lo 0 {1f*cscale}
Cnear_lo near_lo 0 {1f*cscale}
Cnear_hi near_hi 0 {1f*cscale}
Crail_hi rail_hi 0 {1f*cscale}

* A maximum step of 10 ps and a charge tolerance far below the cell's node charges keep the
* steps small through each flag's turn, where longer steps end in a time step too small.
.option method=trap chgtol=1e-18
.control
set wr_singlescale
set wr_vecnames

tran 1p $&stop 0 10p

* static current at mid-supply, between the near flags' turns
meas tran supply_current avg i(vsupply) from=$&centre_start to=$&centre_end
let static_current = -1e6*supply_current
echo "static_current_ua = $&static_current"

* thresholds, vctrl rising then falling
meas tran rail_lo_up find v(vctrl) when v(rail_lo)=v(half) td=$&settle fall=1
meas tran near_lo_up find v(vctrl) when v(near_lo)=v(half) td=$&settle fall=1
meas tran near_hi_up find v(vctrl) when v(near_hi)=v(half) td=$&settle rise=1
meas tran rail_hi_up find v(vctrl) when v(rail_hi)=v(half) td=$&settle rise=1
meas tran rail_hi_down find v(vctrl) when v(rail_hi)=v(half) td=$&settle fall=1
meas tran near_hi_down find v(vctrl) when v(near_hi)=v(half) td=$&settle fall=1
meas tran near_lo_down find v(vctrl) when v(near_lo)=v(half) td=$&settle rise=1
meas tran rail_lo_down find v(vctrl) when v(rail_lo)=v(half) td=$&settle rise=1

* kick on vctrl at each turn, as a step on the loop capacitor
foreach flag rail_lo near_lo near_hi rail_hi
  foreach turn 1 2
    meas tran t_{$flag}_$turn when v($flag)=v(half) td=$&settle cross=$turn
    let window_start = t_{$flag}_$turn - 1n
    let window_end = t_{$flag}_$turn + 3n
    let base_start = t_{$flag}_$turn - 6n
    let base_end = t_{$flag}_$turn - 2n
    meas tran charge_{$flag}_$turn integ i(vramp) from=$&window_start to=$&window_end
    meas tran base_{$flag}_$turn avg i(vramp) from=$&base_start to=$&base_end
    let kick = 1000*abs(charge_{$flag}_$turn - 4n*base_{$flag}_$turn)/cloop_ref
    echo "kick_mv_{$flag}_$turn = $&kick"
  end
end

* threshold draw of each input device, zero in a run without offsets
foreach flag rail_lo near_lo near_hi rail_hi
  let draw = 1000*@n.xrail.x{$flag}.npair_in[delvtrand]
  echo "draw_mv_{$flag} = $&draw"
end

wrdata flags v(vctrl) v(rail_lo) v(near_lo) v(near_hi) v(rail_hi)
echo "rail: run complete"
.endc
