# Line: slow bias settling

## What failed

After a 0.1 V step of vctrl the head current took about 1.5 ns to settle within 0.2%, a pole near
300 MHz. That costs the loop phase margin and made every vctrl step of the line bench slow. The
run was dll_bias with the gate load of twenty heads and twenty feet, tt 25 C, vctrl stepped from
0.35 V to 0.25 V and on to 0.45 V (schematic figures).

## Cause

Three things were slow. A 20 fF capacitor on the offset reference node, fed by a 4-fin mirror,
formed a pole near 0.5 ns. The 200 fF decoupling capacitors on vbn and vbp sat behind diodes of
about 1.4 kohm. The sum diode's 96 fins at 160 nm length put about 145 fF on the sum node.

## Fix

The reference capacitor and the decoupling capacitors are gone; the line's own gates put about
130 fF on each of vbn and vbp. The sum mirrors are 80 nm long with half the fins, and the diode
currents are doubled with the mirror ratio into the stage halved. The head current now settles
within 0.2% in 0.5 ns, and the bias draws about 0.24 mW at tt with vctrl at 0.45 V.
