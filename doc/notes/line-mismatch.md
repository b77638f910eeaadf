# Line mismatch bench

The line mismatch bench (`bench/line_mismatch.sh` with the circuit `bench/line_mismatch.sp`)
gives every transistor instance of the receiver, line, bias, drivers, branches and monitor loads
a threshold offset `delvtrand={agauss(0,0.01,1)}`, that is 10 mV sigma, and runs 20 fixed seeds at
4.8 GHz. Each seed is brought to its own lock point: the far tap's span from ph0 to ph8 must come
within 1 ps of the period. The bench reports each seed's worst stage error and, over all seeds,
the sigma and the worst of the eight stage delays. A stage delay k is the spacing from ph(k) to
ph(k+1), and its error is taken from the seed's own span over eight.

## Running it

Run it through signoff at tt and ss, three simulations at a time:

    make line-mismatch

which calls `signoff sim signoff/jesspinedll.toml line_mismatch --corner tt` and then `--corner
ss`, with the run folders under `build/run/`. `SEEDS` (default 20) and `FREQ_GHZ` (default
4.8) can be set. The bench finds its own band first: it takes the slowest band whose span at
vctrl 0.35 V is still short of the period, and a band whose phases lose their cycles counts as
too slow. It then measures the gain at 0.30 V and locks the circuit without offsets, and every
seed starts from that lock point with a secant search on vctrl.

## Checks

The offsets draw anew for every instance, also inside nested subcircuits: a deck with two
levels of subcircuits gave four different values for four copies of one device, and the same
values again for the same seed. ngspice takes the first `.option seed` that it reads, so the
bench puts its own seed ahead of the corner header, which already sets one. The script counts
the draws and stops unless every transistor line got one.

## Figures

The circuit is the schematic with wire loads. Stage delays are taken at the line's differential
outputs (ph_p less ph_n crossing zero), at ph_p alone crossing vdd/2, and at the far taps
crossing vdd/2. The branch spread is the sigma of a tap spacing less the line's own.

| run | seeds locked | stage sigma | stage worst | ph_p sigma | tap sigma | tap worst | branch sigma |
|---|---|---|---|---|---|---|---|
| first loop, tt 25 C | 12 of 20 | 2.23 ps | 5.65 ps | 2.65 ps | 3.55 ps | 9.24 ps | 2.15 ps |
| capacitor-timed line, tt 25 C | 20 of 20 | 0.43 ps | 1.18 ps | 0.58 ps | 1.39 ps | 3.83 ps | 1.36 ps |

Both runs used `CORNER=tt bash bench/line_mismatch.sh` (JOBS 1 and 2) with the local corner set-up
(folders `build/analog/mm_before_tt` and `build/analog/mm_after_tt2`). The first loop's cells
(stage, bias with the band ports added, line and receiver of the first loop) ran with today's
drivers, branches and loads, from a copy under `build/analog/before_root`. In the first loop 8
of 20 seeds did not lock: their lines lost cycles or left the search range, because the bias's
own offsets moved the whole line by more than the window can correct. Its figures are over the
12 seeds that locked, so they understate its spread. The new line locks every seed between
vctrl 0.26 and 0.35 V in band 1, and its worst seed error at the line is 1.18 ps.

The line now meets 0.5 ps sigma at its differential outputs (0.43 ps). At ph_p alone it gives
0.58 ps, because one rail's crossing also carries that rail's own offsets. The taps add 1.36 ps
sigma from the drivers, branches and monitor loads, against the 0.4 ps that the spacing budget
leaves them, so the tap path needs its own rework before the spacing row can be met.

The ss run has not given a figure. Its first try searched the band at vctrl 0.35 V, where every
band is too slow for 4.8 GHz at ss 125 C, and stopped. The search now runs at the window's fast
end (0.45 V), as the calibration does, and finds band 0 (band 1 spans 250.7 ps there). The
nominal circuit then did not reach the period in five secant steps (span 202.97 ps at 0.387 V,
run `make line-mismatch` in a clean clone), so the lock search near the fast end needs work
before the ss figures exist.

## Systematic spacing pattern

Without offsets the first loop's far tap repeats a pattern of four (low, high, high, low):
25.72, 26.47, 26.57, 25.57, 25.71, 26.55, 26.56 and 25.71 ps, about 1 ps peak to peak in this
bench. Stage k rises while stage k + 4 falls, so the stages that switch together are those with
the same index modulo four. Ten stages put three stages in two of those groups and two in the
other two, so each group kicks the shared vbn and vbp by a different amount at its own time.
That is the likely cause, but the run that would confirm it (the first loop with large
capacitors on vbn and vbp) was not made. The new bias drives vbn and vbp from 1.2 kohm, and the
pass devices' kicks largely cancel between the two sides of a stage. The pattern is down to
0.10 ps peak to peak at the line's differential outputs (26.07 to 26.10 and 26.00 to 26.01 ps)
and 0.17 ps at the tap.
