# Line bench: first edges and time steps

The line bench measures each band at three control voltages in one transient, from the
operating point, so that sixteen runs fit in one corner's time.

## What failed

The first edge after the operating point was 17% slower than the ones after it in a five-stage
chain at tt 25 C. In the line bench circuit, band 0 at vctrl 0.45 V, the second edge still read
2.7% long at 7.2 GHz and the tap delay settled to 0.2% only after three edges. Separately, runs
aborted with "timestep too small" at a 4 ps maximum step, for example band 14 at tt 25 C at the
corner of the vctrl step (schematic, bench/line.sh decks).

## Cause

Open bank switches leave their plates floating, and the operating point puts them where leakage
balances rather than where the periodic swing puts them, so the first transition also charges the
plates. The phase driver then needed a few edges to reach its periodic state. The aborts came
from breakpoints of the input and vctrl sources at fractions of a picosecond from each other.

## Fix

The first point of each band has three warm-up edges at its own period before the measured one,
and later points keep the input running through the 500 ps that the bias needs after each vctrl
step. Source corners fall on whole picoseconds. A band that still aborts runs again with half the
time step, and one whose ph8 edge comes after the next vctrl step runs again with a longer wait.
