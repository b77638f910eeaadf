* Pump currents and amplifier offsets across the control window

.param rref=11.5k
* Start as the transient bench does, with a 10 G path from every node and ibias near its diode
* voltage.
.option rshunt=1e10
.nodeset v(ibias)=0.47

Vdd_cp vdd_cp 0 {vdd}
Vdd_ref vdd_ref 0 {vdd}

* ibias reference, stands in for the diode in dll_bias
Rref vdd_ref ibias {rref*rscale}
Nref ibias ibias 0 0 nmos_rvt l=20n nfin=2

* static switch drives from the rails
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}

* vctrl held by a source that reads the pump current
Vctrl vctrl 0 0.35
Xcp up upb dn dnb vctrl ibias vdd_cp 0 dll_cp

.control
op
let supply = v(vdd_cp)
set vdd_level = "$&supply"
foreach level 0.25 0.35 0.45
  alter vctrl dc = $level
  alter vup dc = 0
  alter vupb dc = $vdd_level
  alter vdn dc = 0
  alter vdnb dc = $vdd_level
  op
  let idle_offset = 1000*(v(xcp.idle)-v(vctrl))
  let replica_offset = 1000*(v(xcp.replica)-v(vctrl))
  let idle_supply = -1e6*i(vdd_cp)
  echo "v$level idle_offset_mv = $&idle_offset"
  echo "v$level replica_offset_mv = $&replica_offset"
  echo "v$level idle_supply_ua = $&idle_supply"
  alter vup dc = $vdd_level
  alter vupb dc = 0
  op
  let source_current = 1e6*i(vctrl)
  echo "v$level up_current_ua = $&source_current"
  alter vup dc = 0
  alter vupb dc = $vdd_level
  alter vdn dc = $vdd_level
  alter vdnb dc = 0
  op
  let sink_current = -1e6*i(vctrl)
  echo "v$level dn_current_ua = $&sink_current"
end
.endc
