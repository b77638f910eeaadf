# Line bench pairing of tap8 with its input cycle

The line bench measures each band's ph0-to-ph8 delay at the taps at both ends of the control
window. The input period of each point is set 15% above the delay predicted from the bands
measured before, so that the pulses are about as wide as in use.

## What failed

With every wire load doubled at ss and -40 C (`bash bench/wire_loads.sh run line`, run
`build/wires/line_ss`, schematic), band 0 read 186.45 ps at vctrl 0.45 V and 3.10 ps at 0.25 V,
and band 1 then failed three times with no complete pair in its window. A delay of 3 ps across
eight stages cannot be real.

## Cause

The bench wrote only the input, tap0 and tap8, and paired each tap8 edge with the first tap0
edge before it. That is the edge of its own input cycle only while the line is shorter than the
input period. Band 0's slow end was 279 ps against a period of 276 ps, so tap8 was paired with the
next cycle's tap0, and the 3 ps went on into band 1's prediction.

## Fix

The bench now writes every line phase and chains tap8 to its own input cycle through ph1 to ph8,
each hop a single stage, then takes off the ph0 tap's latency measured from the same ph0 edge.
A line longer than the period now reads its true delay, and a lost pulse fails the point.

The same case rerun with the fix (`build/run/line_ss_cold_w2` of the branch that carries it,
ss, -40 C, wscale 2, schematic) reads band 0 at 186.45 and 279.00 ps and goes on through all
sixteen bands: f_high 5.3633 GHz, f_low 0.8546 GHz and overlap 40.99%. The runs at 1x in the clean-clone CI run had every band's delay well under its period, so
their figures were not affected.
