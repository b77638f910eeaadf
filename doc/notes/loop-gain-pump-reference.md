# Loop gain: pump reference scaled with the band bank

The pump current comes from `dll_bias`. A resistor sets a unit current in a pmos diode, and
pmos legs of 3, 1, 2, 4 and 8 fins copy it into the `ibias` diode: the three-fin leg is always
on, and the others are switched on by b0 to b3 through pmos switches on the supply side. The
pump (`dll_cp`) mirrors `ibias` six times by size. At tt 25 C the reference is 7.0 uA in band 0
and 31.8 uA in band 15, and the pump current at vctrl 0.35 V is 37 uA and 140 uA. The loop
capacitor should be 0.2 pF times cscale, in place of 0.5 pF, to centre the bandwidth.

## Why it follows the band

The stage is tuned by capacitance, so the absolute delay gain dT/dV of a band is nearly the
same in every band (about 300 ps/V for the line at tt), while the line delay T at lock grows
with the band. The relative gain (dT/dV)/T therefore falls as the band bank adds capacitance,
and with a fixed pump current the loop bandwidth f_bw = Icp (dT/dV) / (2 pi C T) would follow
the input frequency. A current with the bank's weights tracks, at lock, the capacitance that
shares the gain, so each corner's bandwidth stays within about 1.35:1 over its bands and the
window. The current does not follow vctrl, because the needed current is nearly flat over the
window.

## Estimated bandwidth

The estimate takes T and dT/dV from the line bench (three points a band and the parabola
through them, at the far tap) and the mean of the up and down pump currents from a DC run of
`dll_bias` with two `dll_cp` at the same band and vctrl. Only lock points are counted, that is
points of the window whose T lies between 208 and 417 ps. C is Cloop scaled by cscale. These
are estimates from block runs, not from the loop model or a whole-loop run.

| corner | bands with lock points | f_bw, Cloop 0.5 pF | f_bw, Cloop 0.2 pF |
|---|---|---|---|
| tt -40 C | 1 to 8 | 21.3 to 25.2 MHz | 53.2 to 63.1 MHz |
| tt 125 C | 1 to 6 | 21.3 to 26.8 MHz | 53.2 to 66.9 MHz |
| ss -40 C | 0 to 4 | 13.9 to 16.9 MHz | 34.7 to 42.3 MHz |
| ss 125 C | 0 to 3 | 12.5 to 17.8 MHz | 31.2 to 44.5 MHz |
| ff -40 C | 4 to 14 | 35.1 to 42.5 MHz | 87.7 to 106.2 MHz |
| ff 125 C | 3 to 12 | 34.5 to 40.3 MHz | 86.2 to 100.9 MHz |

The line figures are from `signoff sim signoff/jesspinedll.toml line` at each corner (folders
`build/analog/line3_tt_125` and `line3_ss_125` with the final bank, and `build/analog/r2/line2_*`
for the others, whose bank was 1.55, 2.7, 5 and 9.6 fF with 1.7 fF tuning capacitors). The pump
currents are from DC runs under `build/analog/pump/`, with the final `dll_bias` (45 kohm unit
resistor). The pump's up and down currents agree within 0.24% at tt 25 C and within 2.3% over every
corner, band and window point, the worst being ff 125 C in band 15 at vctrl 0.25 V, a band that
has no lock point there. `bench/pfd_cp.sh` was not run with the new reference.

## What is not met

Within a corner the spread is 1.2:1 to 1.4:1, but from ss to ff the bandwidth moves by 3.4:1
(31.2 to 106.2 MHz with Cloop 0.2 pF), which still lies inside the specification's 30 to 120 MHz. The
bank, the tuning capacitors and Cloop all scale with cscale, so f_bw goes as the unit current
over cscale, and a resistor-set unit current goes as one over rscale. In the locked corners
rscale equals cscale (1.2 at ss, 0.8 at ff), which alone gives (1.2 / 0.8)^2 = 2.25:1. A unit
current that grows with cscale needs a time reference, such as a switched capacitor clocked by
the input, which `dll_bias` does not receive. The 2:1 target over corners is therefore not met.
