* far-tap noise: the bias lines' and the pump's current noise at the lock level
.include blocks.inc

vsupply vdd 0 {vdd}
vhold hold 0 0
vbit3 b3_drive 0 {bit3*vdd}
vbit2 b2_drive 0 {bit2*vdd}
vbit1 b1_drive 0 {bit1*vdd}
vbit0 b0_drive 0 {bit0*vdd}
rbit3 b3_drive b3 {1k*rscale}
rbit2 b2_drive b2 {1k*rscale}
rbit1 b1_drive b1 {1k*rscale}
rbit0 b0_drive b0 {1k*rscale}

* vctrl held at the lock level, its current taken out through a unit transresistance
vcontrol vctrl_level 0 dc {vctrl_level} ac 1
vsense vctrl_level vctrl dc 0
hcurrent vctrl_current 0 vsense 1
xbias vctrl hold ibias vbn vbp b0 b1 b2 b3 vdd 0 dll_bias
vup up 0 dc 0
vupb upb 0 dc {vdd}
vdn dn 0 dc 0
vdnb dnb 0 dc {vdd}
xcp up upb dn dnb vctrl ibias vdd 0 dll_cp
cw_vbn vbn 0 {0.15f*cscale*wscale}
cw_ibias ibias 0 {0.15f*cscale*wscale}

* probes for the bias lines' equivalent current noise
iprobe_vbn 0 vbn dc 0 ac 1
iprobe_vbp 0 vbp dc 0 ac 1

* KLU is left off, since it breaks .noise
.csparam supply={vdd}
.control
set wr_singlescale
noise v(vbn) iprobe_vbn dec 5 1e6 1e10
setplot previous
wrdata vbn_noise.dat inoise_spectrum
destroy all
noise v(vbp) iprobe_vbp dec 5 1e6 1e10
setplot previous
wrdata vbp_noise.dat inoise_spectrum
destroy all
noise v(vctrl_current) vcontrol dec 5 1e6 1e10
setplot previous
wrdata pump_idle_noise.dat onoise_spectrum
destroy all

* both switches on, as during the reset pulse at lock
alter vup dc=$&supply
alter vupb dc=0
alter vdn dc=$&supply
alter vdnb dc=0
noise v(vctrl_current) vcontrol dec 5 1e6 1e10
setplot previous
wrdata pump_on_noise.dat onoise_spectrum
rusage time
echo "blocks run complete"
quit
.endc
.end
