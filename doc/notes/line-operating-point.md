# Line: operating point ending in NaN at cold corners

## What failed

With the two-half stage, ngspice's operating point failed in many line bench decks at -40 C:
direct Newton, gmin stepping and source stepping all ended with every node at NaN, and the log
named `ckin_p` or `xbias.control` as the trouble node. It happened at tt, ss and ff -40 C in some
bands and control voltages and not in others (for example tt -40 C band 4 at vctrl 0.45 V, ff
-40 C band 0, ss -40 C at vctrl 0.35 V in a seven-stage chain). The first loop's stage and bias
converge in the same decks. The runs were `signoff sim signoff/jesspinedll.toml line` at those
corners (folders `build/analog/line_*`) and the chain decks under `build/analog/explore/runs/`.

## Cause

Not found for certain. The NaN appears inside the BSIM-CMG model during the Newton iterations,
which the OSDI model does not limit, and it needs both the new stage and a cold corner. Removing
the MOS varactors of the first candidate, or the keepers, made single decks converge. With pass
devices in place of the varactors, a chain still failed at ss -40 C whether the bias was the
real one or two ideal sources, whether the inverters were slvt or lvt, and with leak resistors
on every floating plate. `.option noopiter`, `gmin=1e-10`, Gear integration, a finer time step
and `.nodeset` on every phase also failed there.

## Fix

The line benches set `.option rshunt=1e10`, a 10 Gohm path from every node to ground, as the
pump bench already does. It leaks at most 70 pA a node, far below any current that the line
measures. With it, every deck above converges and gives the same delay as a run started with
`uic` (20.25 ps a stage in the ss -40 C chain). Benches that place the line (the core, the lock
bench and the model's tables) need the same option at cold corners.

## Again at ff -40 C

With the final band bank, band 6 of the line bench at ff -40 C ended in NaN again with
`rshunt=1e10`, after three tries at finer steps (the first whole CI run of the second loop, in a
clean clone). The same deck found its operating point with `rshunt=1e9`, `1e8` and `1e7`, so the
benches now set 1 Gohm, which leaks at most 0.7 nA a node, still far below any current that the
line or the pump carries.
