# Line: transient aborts on the dummy driver

## What failed

The first line benches stopped with "timestep too small" whenever a driver or an inverter was
added on a phase, at times that moved with every change. The run was the line bench circuit at
tt 25 C with a 4 ps maximum step (schematic).

## Cause

The dummy driver that loads S9's output had only its 0.15 fF wire load, so its 24-fin output
stage switched in well under a picosecond. With 4 ps steps the solver could not follow it.

## Fix

dll_line puts 100 fF, the spine of four branches, on the dummy driver's output. The dummy's own
edges then match the real drivers', and the runs complete.
