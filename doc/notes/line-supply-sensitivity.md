# Line: supply sensitivity of the stage delay

## What failed

The first stage used rvt devices for the inverter pair inside the heads and feet. Its delay fell
by 1.9% in band 0 and 2.3% in band 15 for a 3% rise of the supply, a sensitivity of -0.64 and
-0.78 against the 0.6 that the ripple budget allows. The run was a chain of five dll_stage
cells with dll_bias and driver input loads, at ss 125 C, vctrl 0.35 V, with vdd at 0.665 V and
0.685 V (schematic figures).

## Cause

With vbn held against vss and vdd - vbp held constant, the same chain still gave -0.41 and
-0.53, so most of the sensitivity was in the stage. At ss 125 C the rvt inverter devices have
about 0.3 V of overdrive, so their drive rises by about 6% for 3% of supply, and the stage is
only lightly starved. The bias added the rest through channel-length modulation of its mirrors,
which in this kit does not improve with longer channels.

## Fix

The inverter devices are lvt. The chain then gave +0.14 in band 0 and -0.03 in band 15. In the
line bench circuit at ss 125 C, band 1 at 4.8 GHz, the delay from ck_p to ph7 moves by -0.1% for
+3% of supply, a sensitivity of -0.03 (schematic figure, line bench deck with separate supplies).
