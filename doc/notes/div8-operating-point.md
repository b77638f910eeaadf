# dll_div8: no operating point at ff, -40 C

The first divider deck held rstb low from time zero and started from a DC operating point with
the supply at 0.735 V. At ff, -40 C ngspice could not find that point: dynamic and true gmin
stepping and source stepping all failed, and the run stopped before the transient. The same deck
ran at tt and at ss 125 C. During reset some nodes of the TSPC stages (the evaluated node of the
first stage and several stack nodes) sit between devices that are all off, and at -40 C the
leakage is too small to fix their voltage, so the Jacobian is close to singular. A shunt of 1 TOhm on every node (option rshunt) did not help.
1 GOhm did, but it adds a resistor to every node of every block in the deck, so it was not kept.

The benches now ramp every supply from 0 V over the first 100 ps, so the operating point is all
zero and reset is applied as the supply comes up, which is also the power-up case the block has
to meet. With that, the divider divides by eight at every corner and both temperature ends
(bench/div_sample_div.sp, run by bench/div_sample.sh).

The same corner also needs a time step of 1 ps. With the maximum step at 2.5 ps or 4 ps, trap
stopped with "timestep too small" in a driver inverter of the bench after a few nanoseconds at
ff, -40 C, while tt and ss ran through. All decks of bench/div_sample.sh use 1 ps.

A loop deck that includes dll_div8 and starts from a DC point at ff, -40 C may meet the first
failure as well, and the supply ramp is the fix there too. The lock bench's core deck, with
vctrl set by .ic and rshunt at 1e10, found its operating point at ff, -40 C and at ss, 125 C.
