# Supply ripple: added jitter with vctrl held

## Bench

The `ripple` bench measures the jitter that a 20 mV peak-to-peak, 100 MHz ripple on vdd adds at
the far tap's phases at 4.8 GHz (ripple_jitter, 6 ps). It runs the star deck's circuit
(receiver, line, spine, the interpolators' input stages on the far tap's phases, the detector,
the idle pump and the bias) with vctrl held at the lock point, and with the three other taps'
branches lumped as in the table decks (see "Lane set" below). The specification runs
the row at -40 and 125 C at every corner, so signoff runs the bench six times. You run one case
with:

```
signoff sim signoff/jesspinedll.toml ripple --corner ss --at temp=-40 --out build/run/ripple_ss_cold
```

The bench first finds its own lock point without ripple. It sources the star benches' runs,
band search and lock search from `bench/star_lock.sh`, so that it picks the band as the
calibration does and locks the same way as the star bench, with the light lane set and to
0.5 ps of residual. The held deck (`bench/ripple.sp`) then runs once, with a largest step of a
hundred and twentieth of the period:

| stretch | input cycles | time |
|---|---|---|
| settling | 0 to 9 | 0 to 2.01 ns |
| clean reference | 10 to 17 | 2.01 to 3.68 ns |
| ripple switched on, from its zero crossing | | 3.90 ns, once ph8 of cycle 17 has arrived |
| supply network settling | | 3 ns |
| measured ripple period | 33 to 80 | 6.90 to 16.90 ns |
| end of the run | | 17.03 ns |

The clean stretch spans the divider's 8-cycle pattern, so it holds every delay that the divider's
load gives each phase. 48 input cycles at 4.8 GHz are exactly one ripple period, so one period
samples every ripple phase that a longer run would.

`make ripple-bands` runs the bench at both temperature ends of every corner (or of the corners in
`RIPPLE_CORNERS`) with `RIPPLE_BANDS="search next"`, which measures the band that the search
picks and then the next slower band, whose lock search starts from that band's own span at the
hold level. The summary lines go to `build/run/ripple_bands/figures.txt`. `RIPPLE_LANES=full`
runs the held deck with the interpolators and lane clocks in place of their input stages.

## Supply

The IP's vdd pins are fed through 0.2 ohm and 100 pH from the source, with 500 pF of on-die
decoupling at the pins. The network resonates near 710 MHz with a Q of about 2, so the ripple
reaches the pins with about 2% of gain. The source amplitude is set for 20 mV peak-to-peak at
the pins, and the bench fails unless the pins' ripple over the measured period lies within 2 mV
of that. The log also gives the pins' peak-to-peak over the clean stretch, which comes from the
IP's own current (0.34 to 1.10 mV in the runs below). The forwarded clock has its own clean
supply and keeps its 100 ohm source and pad.

## Figure

Every edge of every tap phase is paired with its own input cycle by `meas delay` (through earlier
far-tap phases where a hop would exceed a period), and the bench fails unless each stretch holds
exactly its 8 or 48 input edges. A phase's added jitter is the peak-to-peak of its delay over the
measured period less the peak-to-peak of the same phase over the clean stretch. The worst over
the far tap's eight phases is `jitter_pp_ps` (over all 32 phases with `RIPPLE_LANES=light` or
`full`). The clean peak-to-peak was 0.02 to 0.12 ps in every run, so any
settling left in the reference moves the figure by less than that.

The bench logs the lock point, the pins' ripple, every phase's figures, the margin to 6 ps and one
`summary:` line a case with its CPU time. The CPU of a case counts its lock search, held run and
measurements, and the band search is logged on its own line.

## Lane set, time step and lock tolerance

The held run uses the far lane set (`RIPPLE_LANES=far`, the default). It keeps the far tap as
drawn, with its branches, monitor loads and the interpolators' input stages. At every phase the
three other branches become one `table_other_branches`, the lumped load of the table decks, and
the other taps' monitor loads and input stages are left out. The bench writes that copy of
dll_core into the run's `cells` folder and stops unless it replaced exactly 27 branches and 57
loads. The four taps agreed within 0.001 ps on the light set, so the bench measures the far tap's
eight phases alone. The lock search still runs on the light set.

The far set was checked against the light set at the same lock point, one bench run each through
`signoff sim` on 2026-12-23. The runs took the files of commit c42b7da, which made the far set the
default, except that the first ss pair's light case took commit 6f30d10 (the "before" run in
doc/notes/ci-run-time.md) and that the pairs at ss 0.304218 V, ss 125 C and tt started the shared
lock search's secant steps at -129 uA/V, a setting that was not kept. Both runs of a pair took the
same search, so each pair shares its lock point. The held run's CPU is its analysis time, with the
machine's one-minute load at the run's start and end beside it, because four engineers' runs shared
the eight cores.

| corner | temp | vctrl | light set | far set | difference | held run, light / far | load | run folders under `build/dev/` |
|---|---|---|---|---|---|---|---|---|
| ss | -40 C | 0.303506 V | 4.8011 ps | 4.7061 ps | -0.095 ps | 309 s / 303 s | 3.5 to 5.9 / 6.1 to 8.4 | `ripple_ss_cold_before`, `ripple_ss_cold_final` |
| ss | -40 C | 0.304218 V | 4.6771 ps | 4.6840 ps | +0.007 ps | 377 s / 233 s | 6.5 to 8.0 | `ripple_ss_cold_light`, `ripple_ss_cold_far` |
| ss | 125 C | 0.381758 V | 3.9669 ps | 3.9460 ps | -0.021 ps | 326 s / 226 s | 4.8 to 6.6 | `ripple_ss_hot_light`, `ripple_ss_hot_far` |
| tt | -40 C | 0.365058 V | 4.0216 ps | 4.0473 ps | +0.026 ps | 372 s / 272 s | 7.2 to 9.0 | `ripple_tt_cold_light`, `ripple_tt_cold_far` |
| ff | -40 C | 0.398157 V | 3.4001 ps | 3.4120 ps | +0.012 ps | 427 s / 295 s | 5.2 to 9.2 | `ripple_ff_cold_light`, `ripple_ff_cold_far` |

Every case lies inside the 0.1 ps asked of a lighter deck, and the worst phase stays ph7. The
closest to that limit is ss and -40 C at 0.303506 V, where the far set reads 0.095 ps lower. There
the light set itself reads 0.124 ps higher than at 0.304218 V, where the far set moved by 0.022 ps
(see the lock tolerance below), so the difference is of the size of the light set's own scatter.
The held run took 0.62 to 0.75 of the light set's analysis time in the pairs that ran at similar
loads, and a whole case 345 to 437 s of CPU against 448 to 570 s. In the first ss pair the load
rose from about 5 to about 7 between the runs, and the far set's held run still took 303 s against
309 s.

A variant that kept the other branches as drawn and left out only their tap loads gave 4.6752 ps at
ss and -40 C and 0.304218 V in 282 s (`ripple_ss_cold_branches`), so lumping the branches costs
nothing in the figure. ff was checked at -40 C only, and tt and ff were not checked at 125 C.

The light set gave the full set's figure well within 0.1 ps at less CPU. At ss and -40 C in band
0 (vctrl 0.302091 V, largest step 1/200 of the period) the full set gave 4.7882 ps and the light
set 4.7901 ps, 0.002 ps apart, in 824 s and 645 s of analysis (`build/run/ripple_ss_cold_full` and
`build/run/ripple_ss_cold_try`, 2026-12-22). Both runs took the working files ahead of commit
eb6cdc2, which measured cycles 34 to 81 and stopped at 17.24 ns.

The held run is step-limited: the 1/200 run took 16563 time points over 17.24 ns, one for every
largest step. The same case, run by hand with that run's includes on 2026-12-22 and 23, gave:

| largest step | jitter_pp_ps | analysis | folder |
|---|---|---|---|
| 1/200 period | 4.7901 ps | 645 s | `build/run/ripple_ss_cold_try` |
| 1/120 period | 4.8300 ps | 393 s | `build/ripple_work/div120` |
| 1/80 period | 4.7313 ps | 227 s | `build/ripple_work/div80` |

The figure scatters by about 0.1 ps with the step and shows no trend. The bench takes 1/120, which
lies 0.04 ps above 1/200 at 0.6 of its CPU time.

The same case held 8.6 mV under the lock point (0.293493 V, 3.7 ps of residual, 1/120,
2026-12-23) gave 4.9364 ps against 4.8300 ps (`build/ripple_work/vc2935`). A smaller move does
not scale down with it. Two searches at ss and -40 C that started their secant steps from
different pump slopes stopped 0.7 mV apart, both inside the 0.5 ps tolerance, and the light set
gave 4.8011 ps at 0.303506 V and 4.6771 ps at 0.304218 V (`build/dev/ripple_ss_cold_before` and
`ripple_ss_cold_light`). The figure therefore carries about 0.12 ps of scatter from where the
search stops, and two lane sets or two settings are compared only at one lock point.

## Results

These cases were run before the far lane set became the default. Every figure is from the
schematic with wire loads (light lane set, largest step 1/120 of the period), run through `signoff sim` on 2026-12-23 with at most one other run of this bench and
eight to ten simulations of other benches sharing the machine's eight cores. Run folders are under
`build/run/`, each with `spec/ripple/CORNER_temp_T` below it. The CPU time is the bench's own
(its log's last line). The ss cases ran through `make ripple-bands`, and their CPU is the band
search's and the searched band's case, from their log lines.

| corner | temp | jitter_pp_ps | band | vctrl | worst phase | pins pp | CPU | run folder | commit |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 4.196 ps | 2 | 0.361866 V | tap7 | 20.124 mV | 8.0 min | `ripple_ci/tt_-40` | 4a06f13 |
| tt | 125 C | 3.431 ps | 1 | 0.350135 V | tap7 | 20.103 mV | 6.9 min | `ripple_ci/tt_125` | 4a06f13 |
| ss | -40 C | 4.830 ps | 0 | 0.302091 V | ta7 | 20.130 mV | 8.0 min | `ripple_bands/ss_-40` | 4a06f13 |
| ss | 125 C | 3.953 ps | 0 | 0.377112 V | tap7 | 20.105 mV | 7.0 min | `ripple_bands/ss_125` | 4a06f13 |
| ff | -40 C | 3.428 ps | 5 | 0.400463 V | ta7 | 20.137 mV | 8.4 min | `ripple_ci/ff_-40` | 4a06f13 |
| ff | 125 C | 3.139 ps | 3 | 0.335400 V | ta7 | 20.110 mV | 7.8 min | `ripple_ci/ff_125` | 4a06f13 |

Every case meets the 6 ps limit. The added jitter grows along the line, from 0.75 to 1.65 ps at
ph0 to the figure at ph7, and the four taps agree within 0.001 ps. From ph0 to ph7 the line adds
2.3 to 3.2 ps against the 3.3 ps that the budget gives it, the most at ss and -40 C. Cold is worse
than hot at every corner.

### Next band

The next slower band was run by `make ripple-bands RIPPLE_CORNERS=ss JOBS=1` at ss, and with
`RIPPLE_BANDS=next` alone at tt and ff (run folders `ripple_next/CORNER_T`, where signoff reports
the row as not measured because only `jitter_next_pp_ps` is printed). Every next band locks above
the control window (0.25 to 0.45 V) except at ss and -40 C, so the loop would reach these points
only after a wrong band decision.

| corner | temp | band | vctrl | jitter_pp_ps | worst phase | pins pp | CPU | run folder | commit |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 3 | 0.519667 V | 5.546 ps | tap7 | 20.117 mV | 8.5 min | `ripple_next/tt_-40` | 4a06f13 |
| tt | 125 C | 2 | 0.534612 V | 5.695 ps | ta7 | 20.107 mV | 7.4 min | `ripple_next/tt_125` | a15e350 |
| ss | -40 C | 1 | 0.429423 V | 5.327 ps | tap7 | 20.130 mV | 7.4 min | `ripple_bands/ss_-40` | 4a06f13 |
| ss | 125 C | 1 | no lock point | no figure | | | | `ripple_bands/ss_125` | 4a06f13 |
| ff | -40 C | 6 | 0.546393 V | 4.350 ps | tap7 | 20.134 mV | 8.6 min | `ripple_next/ff_-40` | a15e350 |
| ff | 125 C | 4 | 0.460886 V | 3.586 ps | tap7 | 20.106 mV | 7.8 min | `ripple_next/ff_125` | a15e350 |

At ss and 125 C no band is short of the period at the hold level (band 0 is 1.6 ps over), and
band 1 still drew 2.99 uA of UP current at the search's upper end of 0.55 V, so it has no lock
point and the case has no figure. The CPU of a next-band case is its own lock search and held run,
without the band search.

## Margin

The specification's 6 ps leaves less than 25% of margin (a figure above 4.5 ps) in these cases:

| corner | temp | band | jitter_pp_ps | margin |
|---|---|---|---|---|
| ss | -40 C | 0, searched | 4.830 ps | 19.5% |
| ss | -40 C | 1, next | 5.327 ps | 11.2% |
| tt | -40 C | 3, next | 5.546 ps | 7.6% |
| tt | 125 C | 2, next | 5.695 ps | 5.1% |

The band that the search picks keeps 25% everywhere except at ss and -40 C. Every next band gives
more added jitter than the searched band of its case, 0.45 to 2.26 ps more, and locks at 0.43 to
0.55 V.

The line's supply sensitivity must fall to give 25% of margin at ss and -40 C and in the next
bands (review R44). No design change was made with this bench.

## Cost

With the light lane set a case took 6.9 to 8.4 CPU minutes: 0.5 to 0.7 min for the band search, 0.6 to 2.4 min for the
lock search (two to four light runs) and the measurements, and 5.1 to 6.2 min of analysis for the
held run. That misses the 6 minute aim. The held run is step-limited, so its cost follows the
largest step, and a coarser step than 1/120 moved the figure by 0.1 ps (see above). The six cases
of a sign-off run took about 46 CPU minutes. The far lane set takes the held run to 0.62 to 0.75
of that, so a case should take about 5.5 to 7 CPU minutes and the six cases about 33 to 42. That
is a projection from the checks above, since no sign-off run has taken the far set yet. The bench
has not been run on two cores with every other run started at once.
