# Loop benches: block tables

`bash bench/loop.sh tables` measures the blocks at one corner and writes the three tables that
the loop model reads: `line.tab`, `pump.tab` and `blocks.txt`, in the run folder that signoff
gives it. The `model` and `lock` benches start with the same step, and the logic bench calls it
alone at tt. You run it through signoff, for example:

    signoff sim signoff/jesspinedll.toml model --corner ss --out build/loop/ss

## Decks

| deck | circuit | what it gives |
|---|---|---|
| `bench/table_line.sp` | input buffer, line, bias, drivers and far branches on ph0 and ph8 with their monitors, three lumped branches on each, driver input gates on ph1 to ph7 | `line.tab`, `ph0_latency_ps` |
| `bench/table_pump.sp` | two pumps with their own bias, one with up on and one with dn on, vctrl swept by a DC source, every band | `pump.tab` |
| `bench/table_detector.sp` | ref, fb and en_ck each through a driver, branch and monitor, into dll_pfd and dll_cp with vctrl held at 0.35 V, fb at -4, 0 and +4 ps in band 0 and at -4 and +4 ps in band 15, two cycles measured after the detector's first | `detector_offset_ps`, `reset_pulse_ps`, `pump_gain_band0_ua`, `pump_gain_band15_ua`, `pump_gain_vctrl_v` |
| `bench/table_sampler.sp` | input buffer and divider clocking dll_sample, ph0 and ph8 each through a driver, branch and monitor, ph8 walking 2 ps a cycle from -14 ps | `window_lo_ps`, `window_hi_ps`, `el_offset_ps`, `divider_delay_ps`, `sample_delay_ps` |
| `bench/table_hold.sp` | bias with hold asserted, idle pump, loop capacitor and the line's bias gates, from 0.20 V | `hold_level_v`, `hold_tau_ns` |

`cloop_pf` is the core's `cloop` parameter times `cscale`, and `vdd_v` is the corner's supply.

## Line table

Each band runs once, in one transient that steps vctrl through the seven levels of the grid
(vdd, 0.55, 0.45, 0.35, 0.25, 0.15 and 0 V), from the fast end. The grid spans the control
window (0.25 to 0.45 V) and goes on to both rails, since a loop in a wrong band reaches a rail
within nanoseconds. Only the first level starts from the operating point, and its first three
input edges are left out as warm-up. At every later level the edges launched in the first 400 ps
after the step are left out while the bias settles. Every other input edge is followed through
all nine phases to both taps. Each hop is one stage, well under a period, so an edge stays with
its own input cycle, and a lost pulse shows as a hop of a period or more. The last two chains
that reach tap8 before the next step give the delay and how much it still moves.

A point passes when its last two complete chains both arrived. A pulse lost at start-up, before
those chains, is no fault of the line, and neither is a pulse that goes missing only after the
next step. A point whose last complete chain arrived alone, or whose chains had not reached tap8
before the next step, needs a longer level. A point whose last complete chain lost its pulse is
written with passes = 0.

The input period of a band is 0.7 of the band's delay at 0.35 V, and never shorter than at
4.8 GHz, so that the pulses are about as wide as in use. Band 0 and a slow pilot band run first
with long levels, and the level lengths of the other bands are interpolated from them along the
band code: band 15 where every band is measured, band 8 in the lock bench (below). A level holds
the warm-up edges or the settling time, two periods, and 1.15 times the second chain's transit
plus 60 ps. The pilots' levels are long enough for ss 125 C. A band whose delay still moves by
more than 0.5% a cycle in the middle of the window, or 1% at its ends, runs again 1.6 times as
long, then 2.5 times as long, because the first edges after an operating point can take five
cycles to settle at ss. A point that still has no steady edge after the third run is written
with passes = 0 and named in a comment line of `line.tab`, and a band that fails otherwise stops
the bench.

The model takes the delay between the points from the parabolas through each three neighbouring
points, blended across each interval, so that the delay and its slope are continuous.

### Settling after a step

Chains launched at least 0.4 ns after a 0.15 V step read within 0.1 ps of their settled delay.
The runs were made by hand on the line table's deck of commit 6f30d10 with vctrl stepped every 2
to 4.5 ns, in `build/scratch/step` (2026-12-23, schematic), against the separate runs of each
level (tt: `build/dev/model_tt` of the main tree, ss: `build/dev/full_ss`).

| band, corner | after the step, ps | off the settled delay, ps | stepped less the level's own run, ps |
|---|---|---|---|
| 0, tt | 240 to 280 | 0.05 | -0.005 to -0.021 |
| 15, tt | 230 | 0.03 | -0.002 to 0.000 |
| 0, ss 125 C | 320 at 0 V, under 250 elsewhere | 0.3 at 0 V | -0.07 to -0.44 |
| 3, ss 125 C | 360 | 0.03 | -0.10 to -1.02 |

At ss the stepped levels read up to 0.2% less than the levels' own runs. The own runs at ss were
still moving by up to 1.76 ps (0.33%) between their last two chains, and the first level of the
stepped run drifts by about 0.01 ps a cycle after 1 ns, so part of the line at 125 C settles
over several nanoseconds. Both differences are inside the table's settle limit of 0.5%.

## Superposition of the bit bands

The band bank is binary, so the table of bands 3, 5, 6, 7 and 9 to 15 could be taken from bands
0, 1, 2, 4 and 8: the delay of band b is that of band 0 plus, for each set bit, the bit band's
delay less band 0's, at the same vctrl. `make line-superposition CORNER=ss` runs the model bench
with every band measured, superposes the table from its bit bands (`meas superpose`), runs the
model on both tables, and fails when a point misses its measured delay by more than the settle
limit. It misses at every corner, by far more than the table's own error.

| corner | largest error, ps | largest error, % of the delay | points over the settle limit | largest last change, ps |
|---|---|---|---|---|
| tt 25 C | -32.0 (band 15 at 0.70 V) | 4.9 (band 7 at 0.70 V) | 44 of 77 | 0.128 |
| ss 125 C | -31.5 (band 15 at 0.665 V) | 3.9 | 37 of 77 | 1.760 |
| ff -40 C | -19.1 (band 15 at 0.735 V) | 4.7 | 46 of 77 | 0.014 |

The error is given in % of the band's own delay, which is the period where the band locks. The
superposed delay is short at almost every point, and more so with more bits set. At tt and vdd a
pair of bits loses 7 to 11 ps, three bits 19 to 23 ps and all four 32 ps. In the control window
the worst points are 2.8 to 3.3% short (band 15 or 7 at 0.45 V), and at 0.35 V 1.1 to 1.5%.
The last change between chains, the table's own error, is under 0.33% at every point.

| figure | tt full | tt superposed | ss full | ss superposed | ff full | ff superposed |
|---|---|---|---|---|---|---|
| cold_lock_us | 0.6935 | 0.6935 | 0.5436 | 0.5436 | 0.5868 | 0.5868 |
| bands_rejecting_false_lock | 16 | 16 | 16 | 16 | 16 | 16 |
| unlocked_points | 0 | 0 | 0 | 0 | 0 | 0 |
| bw_min_mhz | 40.58 | 44.67 | 22.61 | 23.93 | 73.14 | 72.37 |
| bw_max_mhz | 72.90 | 77.44 | 49.93 | 49.93 | 118.66 | 135.50 |
| bw_ratio | 0.0273 | 0.0323 | 0.0183 | 0.0183 | 0.0441 | 0.0527 |

On the superposed table at ff the model's highest bandwidth is 135.5 MHz, over the
specification's 120 MHz, where the measured table gives 118.7 MHz. The bit bands therefore do
not stand in for the other bands, and every band is still measured. These are model figures on
the tables of the model bench at commit 6f30d10 (2026-12-23): tt in `build/dev/model_tt` of the
main tree, ss and ff in `build/dev/full_ss` and `build/dev/full_ff`, each bench with one
simulation at a time, and `bench/line_superposition.sh` read those folders, which is the second
half of the make target. The ss table's bw_min_mhz of 22.61 MHz is the open loop_bw_min row.

`make line-superposition` itself ran at commit af19fa4, with the levels stepped, on 2026-12-23
(folders `build/run/superposition_tt`, `_ss` and `_ff`, one simulation at a time). At ss the
model bench missed the open loop_bw_min row (22.58 MHz), which stopped the target before its
comparison, so the comparison was run by hand on that folder and the target now goes on past a
missed row.

| corner | largest error, ps | largest error, % | points over the settle limit | largest last change, ps | bw_max_mhz full, superposed |
|---|---|---|---|---|---|
| tt 25 C | -31.98 (band 15 at 0.70 V) | 4.91 | 45 of 77 | 0.323 (0.09%) | 72.86, 77.36 |
| ss 125 C | -31.29 (band 15 at 0.665 V) | 3.85 | 37 of 77 | 0.393 (0.13%) | 49.79, 49.79 |
| ff -40 C | -19.14 (band 15 at 0.735 V) | 4.72 | 46 of 77 | 0.185 (0.04%) | 118.66, 135.46 |

## Pump and sampler figures

dll_bias takes the band bits, because the pump reference is to follow the band bank. The pump
deck therefore sweeps every band. The columns `up_ua` and `dn_ua` of `pump.tab` hold band 0, and
`up_ua_bandN` and `dn_ua_bandN` hold band N, so that the model can pick its band's currents once
it reads them.

The window and el thresholds are the ph8 offsets at which the ph0-clocked flops of dll_sample
flip, each taken halfway between the two sweep cycles around the flip (2 ps apart).
`sample_delay_ps` is an estimate from the clock path: the delay from clk_lg to the sense flops'
clock, less the delay from the tap to the flop input. It leaves out the flops' own aperture,
which is a few ps. `divider_delay_ps` is taken from the last input rising edge at least 20 ps
before a clk_lg rising edge, at 4.8 GHz.

## What failed

Stepping vctrl through the grid inside one transient needed 500 ps of settling at every step with
the first bias. The reworked bias (a 5 kohm, 50 fF node on vbn and vbp) settles more slowly: at
tt the delay of band 0 still moved by 3.5 to 7.8 ps a cycle 750 ps after a 0.1 V step, so the
points ran from their own operating points for a time. The present bias (1.2 kohm and 20 fF on
vbn and vbp) settles within 0.4 ns, so the levels are stepped in one transient again (Settling
after a step, above). The first edges after an operating point are
also slow to settle at 0.20 V: bands 1 to 8 still moved by 1.7 to 3.1 ps a cycle after three
edges at tt, so that point is held to 1% a cycle. These runs were `signoff sim` of the `tables`
bench at tt, in `build/loop/tt1`.

A first sweep of bands 1 to 14 used an input period of about 0.3 of the band's longest delay, to
keep the runs short. Bands 7 and 9 then lost pulses at 0.20 V that they pass at their own lock
periods, so the period now follows the band's delay.

At ss 125 C, bands 1 to 4 at a 208 ps period kept changing their delay by 4 to 33 ps a cycle, and
by a whole period where a pulse was lost on the way. A point that still has no steady edge in the
longer run is now written with passes = 0 and named in a comment line of `line.tab`, so that the
table says what the line does at that period instead of stopping the bench. At ff -40 C the
transient of band 0 collapsed its time step at the input pad with 4 ps steps, and a band that
does so runs again with 2 ps steps, as the line bench does.

## Run time

With one simulation at a time, a line deck of about 550 BSIM-CMG instances costs about 6 ms a
Newton iteration and four iterations a time point, and the 4 ps step bounds the time points, so
a band costs 20 to 60 s for its operating points and transients. Steps longer than 4 ps collapse,
and a looser relative tolerance (2e-3) cut the iterations by 2% only (band 8 at tt, run by hand
in a scratch folder), so the cost follows the simulated time. The three-point grid is the main
saving. The tables step took 697 s of CPU at tt, 1014 s at ss and 808 s at ff (user time of
`signoff sim`, runs `build/me/m3_tt`, `build/me/m4_ss` and `build/me/m4_ff`, on a machine shared
with other runs). The ss run paid for reruns of bands 1, 2 and 15, and the ff run for its first
two bands at 4 ps.

At ff -40 C the transients of most bands collapse their time step at 4 ps, at nodes that change
from run to run (a tuning capacitor's plate, the input buffer, a driver). The gear method, a
larger itl4, a gmin of 1e-10, a 100 Mohm rshunt and trtol = 1 all collapsed as well, while a
3 ps step ran through (band 5 at ff, by hand). A band now steps down from 4 to 3 to 2 ps, and a
shorter step, once needed, stays for the bands that start later.

### One transient a band

Stepping the levels in one transient saves the operating point and the warm-up edges of six
levels in every band, and at ss it also saves the longer reruns that slow starts from an
operating point needed. The model bench ran at each corner with one simulation at a time, at
commit 6f30d10 (before) and at commit f378f4b (after), on 2026-12-23, on a machine shared with
other engineers' simulations. The CPU is the bench's own `times` (user and system time of its
children). Simulated time is the line table's transient time over all its runs, reruns included.

| corner | simulated, before | simulated, after | CPU before, s | CPU after, s | load average on 8 cores |
|---|---|---|---|---|---|
| tt 25 C | 245.6 ns | 213.3 ns | 902.3 | 734.0 | load 7 to 8 before, 5 to 7 after |
| ss 125 C | 458.4 ns | 309.7 ns | 1190.1 | 908.6 | load 2 to 10 before, 5 to 7 after |
| ff -40 C | 182.0 ns | 166.6 ns | 806.5 | 860.0 | load 2 to 9 before, 7 to 8 after |

The runs are `build/base/build/dev/base_tt` (a copy of commit 6f30d10 in the build folder),
`build/dev/full_ss` and `build/dev/full_ff` before, and `build/dev/step_tt`, `step_ss` and
`step_ff` after. On this machine the same deck runs up to a third slower when the load is high:
the unchanged short decks (pump, detector, sampler, hold and trim) took 97 s of wall time in
`full_ff` and 125 s in `step_ff`. The CPU figures therefore compare only runs made at the same
load, and the simulated time is the figure that the load does not move. Over the three
corners it falls from 886 to 690 ns, by 22%. At ss no band ran again, where band 15 ran twice,
band 1 three times and band 2 twice before.

| corner | figure | before | after |
|---|---|---|---|
| tt | cold_lock_us, bands_rejecting_false_lock, unlocked_points | 0.6935, 16, 0 | 0.6935, 16, 0 |
| tt | bw_min_mhz, bw_max_mhz, bw_ratio | 40.58, 72.90, 0.0273 | 40.57, 72.86, 0.0273 |
| ss | cold_lock_us, bands_rejecting_false_lock, unlocked_points | 0.5436, 16, 0 | 0.5436, 16, 0 |
| ss | bw_min_mhz, bw_max_mhz, bw_ratio | 22.61, 49.93, 0.0183 | 22.58, 49.79, 0.0183 |
| ff | cold_lock_us, bands_rejecting_false_lock, unlocked_points | 0.5868, 16, 0 | 0.5868, 16, 0 |
| ff | bw_min_mhz, bw_max_mhz, bw_ratio | 73.14, 118.66, 0.0441 | 73.14, 118.66, 0.0441 |

Every point of the table moved by less than its settle limit: at tt by 0.49 ps at most (0.13%,
band 4 at 0.15 V) and at ss by 1.01 ps at most (0.19%, band 3 at 0 V), and no point changed
whether it passes.

To compare the CPU at one load, the bench of each commit ran at ff side by side, both started at
21:33 UTC with 3 to 8 other simulations running beside them (load average 6 to 10). The bench
took 1057.5 s of CPU before (`build/base/build/dev/base_ff`) and 912.4 s after
(`build/dev/step_ff2`), 14% less, with the same six model figures as above. The first ff pair
above, run apart, read 806.5 s and 860.0 s, so a load that changes between runs hides a cut of
this size.

In the lock bench at tt (`build/dev/step_lock_tt`, stopped after its
tables) the cold start at 4.8 GHz visits bands 8, 4, 2 and 1 and ends in band 2 with offset
code 2, lock near 0.4241 V, with bands 0, 1, 2, 4 and 8 measured.

### Other cuts looked at

Two warm-up edges in place of three would save one period a level, but it is not within the
table's error at ss, where the fourth chain after an operating point still read up to 1.76 ps
(0.33%) above the fifth. With the levels stepped only the first level has warm-up edges, so the
saving would be one period a band. At ss the first level of band 1 still ran again once, as it
did before.

The short decks take 95 to 125 s a corner, about an eighth of the bench after the cut: trim 47
to 66 s, sampler 34 to 43 s, detector 11 s, pump and hold 3 s. None of them was changed.

## Figures of the reworked table

| corner | points with passes = 0 | cold_lock_us | bands_rejecting_false_lock | unlocked_points | bw_min_mhz | bw_max_mhz | bw_ratio |
|---|---|---|---|---|---|---|---|
| tt 25 C | 0 | 0.18 | 16 | 0 | 51.08 | 65.50 | 0.025 |
| ss 125 C | 0 | 0.18 | 16 | 1 | 27.67 | 46.28 | 0.019 |
| ff -40 C | 0 | 0.18 | 16 | 0 | 91.28 | 104.39 | 0.041 |

These are model figures on the tables of each run (`build/me/m3_tt`, `build/me/m4_ss`,
`build/me/m4_ff`). At ss the cold start at 3.55 GHz ends in cal_fail. The hold level there is
0.366 V, 84 mV inside the fast end, and band 1 at that level is slower than band 0 at the
window's slow end (about 273 ps against 271.6 ps), so the search keeps band 0, which cannot
reach the period. The same model run with the hold level raised to 0.370 V or more locks every
point, and a level of about 0.40 V at ss removes the gap with 1% to spare. bw_min_mhz at ss is
band 3 at the window's fast end (2.53 GHz).

## Search gap at ss

The controller now follows a band that is still too fast when its settle limit runs out with a
search of the bands above it (doc/logic.md). On the same ss tables the model then locks the
3.55 GHz cold start in band 1 after one failed search, and unlocked_points is 0 at ss too.
Raising the hold level was the other fix, but a level high enough for ss (about 0.40 V) leaves
almost no drift room at ff, where the same ratio of vdd gives 0.44 V.

## Lock bench: the bands of its cold start

The whole loop and its comparison run in one band, the band where the model's cold start at
4.8 GHz ends, so the lock bench measures only the bands that this cold start visits. It runs
bands 0 and 15 first, which size the runs of the others as before, then asks the model
(`dll_model band`) where the cold start ends on the table measured so far. While the search
reaches a band that the table lacks, the bench measures that band and asks again. Each band's
rows are the ones that the whole table would hold, so the search ends in the same band.

The lock bench's slow pilot is band 8, where every cold start at 4.8 GHz begins, in place of
band 15, which none reaches: band 15 took 13 ns of simulated time at tt and ff and 35 ns at ss,
where it ran twice. Band 8 runs at a fixed period of 450 ps, and the bands between are sized
from bands 0 and 8. A band that locks at 4.8 GHz has a delay at 0.35 V under 300 ps, so its
period stays at the 208.333 ps floor however it is sized, and its last two chains are the same
edges. In a lock bench at tt with band 8 as the pilot (`signoff sim` into v/lock_tt,
commit of this change), bands 0, 1 and 2 read the same to 0.001 ps as in the clean-clone run
c8c, band 4 within 0.2 ps at a period of 218.0 ps against 219.4 ps, and band 8 within
1.6 ps at 450 ps against 333 ps; the cold start again ends in band 1, and the tables took 241 s
against 466 s of wall time.

Each band's run finds its operating point by source stepping alone (`.option gminsteps=0
noopiter`), about 70 Newton iterations where ngspice's default, a direct attempt and then gmin
stepping, took 350 to 700. On bands 1, 8 and 15 at tt, ss and ff of the model benches of
c8c, run by hand with both, the largest difference of any node at the operating point was
0.14 mV and every tap8 edge moved by 0.013 ps at most, while a point's Newton iterations fell by
12% (band 15) to 24% (band 1). A band whose source stepping fails runs again with the default.
A node set from the operating point of band 5 at 0.45 V, tried on band 12 at 0.25 V, did not help: it
took as many iterations as none.

At tt the search visits bands 8, 4, 2 and 1 and ends in band 1, as on the whole table, with the
same lock point (0.2975 V) and start (0.3595 V). The step took about 500 s of CPU with six bands
measured (run `build/run/lazy_tt`, commit f54cf1a, on a loaded machine), where the sixteen-band
table of the same corner took about 1100 s (lock bench at tt in the signoff run base of
commit 5a11e8e, its CPU less the whole loop's analysis). At ss the search visits bands 8, 4, 2, 1
and 0 and ends in band 0, again with the lock point (0.3824 V) and start (0.4426 V) of the whole
table, and the step took about 650 s of CPU, with band 1 run twice for longer, against about
1750 s (run `build/run/lazy2`, commit 8e7a34a, beside the 2-core CI run).

The model of the comparison takes the lock band's own ph0 latency (review R40).
