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
ss`, with the run folders under `build/run/`. `SEEDS` (default 20), `JOBS` (3 in the Makefile, 1
in the script) and `FREQ_GHZ` (default 4.8) can be set. The bench finds its own band first, as
the calibration does: it takes the slowest band whose span at the hold level (0.56 vdd) is still
short of the period, or band 0 when none is, and a band whose phases lose their cycles counts as
too slow. It then measures the gain 50 mV above the hold level (at most 0.45 V) and locks the
circuit without offsets. Every seed starts from that lock point and its slope.

The lock search stays inside the control window (0.25 to 0.45 V) and takes at most 12 runs a
seed. It takes Newton steps on the latest slope until the period lies between two runs, and then
uses regula falsi in its Illinois form, because the span bends too much over the window for a
plain secant to settle. A run whose phases lose their cycles counts as too slow. A seed that
still misses the period at the window's end is listed as unable to reach it and left out of the
figures, and `seeds_locked` gives the number of seeds that the figures cover. A failed
simulation, or a search that uses up its runs, stops the bench.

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
| capacitor-timed line, ss 125 C | 20 of 20 | 0.49 ps | 1.41 ps | 0.65 ps | 2.29 ps | 6.79 ps | 2.27 ps |

The two tt rows used `CORNER=tt bash bench/line_mismatch.sh` (JOBS 1 and 2) with the local corner
set-up (folders `build/analog/mm_before_tt` and `build/analog/mm_after_tt2`). The first loop's
cells (stage, bias with the band ports added, line and receiver of the first loop) ran with today's
drivers, branches and loads, from a copy under `build/analog/before_root`. In the first loop 8
of 20 seeds did not lock: their lines lost cycles or left the search range, because the bias's
own offsets moved the whole line by more than the window can correct. Its figures are over the
12 seeds that locked, so they understate its spread. The new line locks every seed between
vctrl 0.26 and 0.35 V in band 1, and its worst seed error at the line is 1.18 ps.

The line now meets 0.5 ps sigma at its differential outputs (0.43 ps). At ph_p alone it gives
0.58 ps, because one rail's crossing also carries that rail's own offsets. The taps add 1.36 ps
sigma from the drivers, branches and monitor loads, against the 0.4 ps that the spacing budget
leaves them, so the tap path needs its own rework before the spacing row can be met.

The ss row came from `JOBS=2 signoff sim signoff/jesspinedll.toml line_mismatch --corner ss --out
build/mismatch/ss` with the lock search and band choice described under Running it. It took
1779 s of CPU and 16.5 minutes. The same command at tt (`--corner tt --out build/mismatch/tt`)
gave the tt row's figures again to the digits shown, in 1462 s of CPU and 14.3 minutes.

At ss 125 C the line still meets 0.5 ps sigma, narrowly (0.49 ps). Every seed locks in band 0
between vctrl 0.34 and 0.43 V. The slowest seed (seed 10) locks 16 mV inside the window's fast
end, so a 4.8 GHz input at ss leaves little room above lock for a slow die. The taps add 2.27 ps
sigma here, and their worst spacing error (6.79 ps, seed 8) is more than twice the
specification's 3 ps.

## Lock search at ss

The first ss runs gave no figure. The band search then ran at vctrl 0.35 V, where every band is too
slow for 4.8 GHz at ss 125 C, and stopped. Moved to the window's fast end (0.45 V), it found band 0,
but the nominal circuit did not reach the period in five secant steps (span 202.97 ps at 0.387 V,
run `make line-mismatch` in a clean clone). The search had two faults. Its first step went the wrong
way, because it added the span's error divided by a negative gain, and took vctrl from 0.45 V to
0.535 V, outside the window. At tt every seed starts close to its lock point, so the wrong step was
small there and the secant recovered. The span also bends strongly at ss (about -130 ps/V between
0.45 and 0.535 V, and -500 ps/V between 0.26 and 0.39 V), so the secant steps that followed settled
slowly.

The search was rebuilt as described under Running it. With the band still chosen at the fast end, it
locked the nominal ss circuit in four runs and every seed in at most three (folder
`build/mismatch/ss_fastend`, figures within 0.02 ps of the ss row). At tt, however, the fast end
chose band 2 and locked the nominal circuit at 0.417 V, and in a four-seed check one seed could not
reach the period (209.45 ps at 0.45 V, in a folder since reused). The calibration searches its band
at the hold level, which lies inside the fast end, so the bench now does the same. It takes band 1
at tt and band 0 at ss, where band 0 spans 208.83 ps at the hold level (0.372 V).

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
