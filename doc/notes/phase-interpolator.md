# Phase interpolator

dll_pi places a lane's clock edge anywhere in the period in 64 steps. code5..code3 selects phase
k and code2..code0 the step w, and the output follows phase k moved by w/8 of the spacing toward
phase k+1. Each tap phase drives one small inverter of 2 fins, so the load on the tap does not
depend on the code. Two 8:1 transmission-gate trees follow, the early tree picking phase k and
the late tree, with its inputs rotated by one, phase k+1. Each tree output drives an inverter,
and these two inverters drive the early and late legs that meet on the mixing node. A last
inverter drives the lane. The cell holds 148 transistors, more than the 120 it was first
aimed at, because every leg is a stack of three and the code bits are buffered twice.

dll_pi_load is the same input inverter with its two selector leaves, held off, for the taps that
carry no interpolator.

## Mixing stage

The early legs carry 8-w units (one unit always on and binary legs of 1, 2 and 4 where a step
bit is low) and the late legs w units. Every leg is a stack of three devices, with the enable
device next to the mixing node. A late leg's third device is gated by early, so the leg is cut
off from the moment early reaches its new level until late follows. An early leg has an
always-on device in that place, so early and late units have the same strength.

Plain tri-state inverters fight each other: between the two edges the late legs still hold the
mixing node at its old level. The steps then shrink toward the late phase (concave), and at tt
the rising step ranged from 0.34 to 1.36 steps in the first version. The cut devices remove that
fight, and the remaining error comes from how fast the mixing node moves against the 26 ps
spacing.

| part | devices | size | reason |
|---|---|---|---|
| input inverter | lvt | 2 fins | small load on the tap |
| code inverters | rvt | 1 fin, two for each bit | static levels, and every select and enable gate is driven through one inverter |
| tree gates | lvt | 2 fins | three gates in series stay fast against one inverter's gate |
| early driver | slvt p, lvt n | 6 and 4 fins | sharp edges into the legs |
| late driver | lvt p, lvt n | 7 and 4 fins | its rising edge lags early's a little at ss, which cancels the compression from the mixing node's slow settling there |
| leg unit | slvt p, lvt n | 1 fin each device | slvt p so that the mixing node settles high at ss |
| load on late | lvt MOS capacitors | 5 fins each | stands for the cut devices' gates on early |
| mixing capacitance | lvt MOS capacitors | 40 fins each | about 3.6 fF, not scaled by cscale |
| output inverter | lvt | 4 fins | drives the lane input |

The mixing capacitance is a pair of MOS capacitors rather than an ideal capacitor. An ideal one
scales by cscale (1.2 at ss, 0.8 at ff), which widens the spread of the node's edge rate over the
corners by half again, and that spread is what limits the interpolator.

## Results

The figures come from exploratory decks, not from a bench of the project, and are schematic. The
eight phases come from eight dll_branch instances driven through 100 ohm by pulse sources 26 ps
apart with 15 ps edges, each tap loaded by one dll_load. The output drives a lane_clock. The code
steps through all 64 values in one transient, three cycles a code, and a step is the change of
the output's vdd/2 crossing, taken against phase 0's own crossing in the same cycle. Rising
edges are read in the second cycle of a code and falling edges in the first, so that the code
complements have settled and no output edge falls into the next code. Corners follow the
specification's (tt 0.7 V 25 C, ss 0.665 V 125 C with passives at 1.2, ff 0.735 V -40 C with
passives at 0.8).

Steps are in units of the mean step, T/64 (3.26 ps at 4.8 GHz). DNL is the largest and smallest
step less one, wrap from 63 to 0 included, and INL is peak to peak about the line through the
endpoints. The delay is from the vdd/2 crossing of ph0 at the input to the output's, at code 0.

| corner | edge | delay at code 0 | largest step | smallest step | DNL | INL | monotonic | run |
|---|---|---|---|---|---|---|---|---|
| tt | rising | 52.0 ps | 3.80 ps | 1.81 ps | +0.17, -0.44 | 0.59 | yes | full2_tt |
| tt | falling | 62.1 ps | 3.74 ps | 2.79 ps | +0.15, -0.14 | 0.18 | yes | full2_tt |
| ss | rising | 68.3 ps | 3.52 ps | 2.68 ps | +0.08, -0.18 | 0.23 | yes | full2_ss |
| ss | falling | 87.0 ps | 4.60 ps | 2.99 ps | +0.41, -0.08 | 0.41 | yes | full2_ss |
| ff | rising | 40.7 ps | 3.93 ps | 2.07 ps | +0.21, -0.37 | 0.72 | yes | full2_ff |
| ff | falling | 46.8 ps | 3.60 ps | 2.31 ps | +0.10, -0.29 | 0.40 | yes | full2_ff |

The error is the same in all eight phases to within 0.05 ps. At tt and ss nearly all of it sits
in the step from w = 7 to the next phase, which is short on the rising edge at tt and long on the
falling edge at ss, so the margin to half a step is under 0.1 step in both places. At ff the
mixing node is fastest, so the first step of each phase is short as well (about 0.7 of a
step). The late driver's pull-up sets the balance between the two, and a finer choice for it is
still open.

At 2.4 GHz the spacing is 52 ps, well over the mixing node's edge. For the low steps the output
crosses before the late phase has acted, so the steps grow from w = 0 to a peak near w = 5 and
shrink again. Every step still moves the same way, but the DNL is well over half a step. The runs
cover codes 0 to 8 (one phase and the step into the next), and a step is 6.51 ps there.

| corner | edge | smallest step | largest step | monotonic | run |
|---|---|---|---|---|---|
| tt | rising | 0.44 | 1.79 | yes | low_tt |
| tt | falling | 0.46 | 1.61 | yes | low_tt |
| ss | rising | 0.57 | 1.43 | yes | low_ss |
| ss | falling | 0.63 | 1.20 | yes | low_ss |
| ff | rising | 0.36 | 2.12 | yes | low_ff |
| ff | falling | 0.35 | 1.94 | yes | low_ff |

The runs are in build/pi/explore and are not kept in the repository. No mismatch run has been
made on the interpolator yet.

## Step table in the star bench

The star bench takes the table at its nominal lock point, in the run that checks that point with
the interpolators in place. After the lock window every lane steps through 17 codes, two
periods a code, and the table reads the last rising edge of each hold. Lane L counts from code
16 L to 16 L + 16, and lane 3 ends on code 0, so the 64 steps and the wrap are each taken within
one lane.

### Settling after a code change

Until this change the bench held each code for one period and read the first rising edge after
each change. In the clean-clone CI run the steps into codes 8, 16, 32, 48 and 0 then read short
or negative (the wrap from code 63 to 0 was -0.81 ps at tt, DNL 1.25 steps). Two runs of the star
deck with three periods a code show that these steps come from the bench and not from the cell.
Each run holds vctrl near the first interpolator's lock point (tt band 1 at 0.2935 V, ss band 0
at 0.3794 V), so the line is not exactly locked and lane 3's steps carry its static error. The
table is read from the first, second and third rising edge of every hold.

| corner | edge after the change | step_min_ps | step_max_ps | dnl_steps | monotonic | run |
|---|---|---|---|---|---|---|
| tt | first | -1.77 | 3.89 | 1.55 | 0 | `build/run_star/probe/settle_tt` |
| tt | second | 1.49 | 3.88 | 0.54 | 1 | `build/run_star/probe/settle_tt` |
| tt | third | 1.50 | 3.89 | 0.54 | 1 | `build/run_star/probe/settle_tt` |
| ss | first | -1.75 | 7.09 | 1.54 | 0 | `build/run_star/probe/settle_ss` |
| ss | second | 2.42 | 3.62 | 0.26 | 1 | `build/run_star/probe/settle_ss` |

Over the first 15 steps of every lane the second and third edges agree within 0.013 ps at tt
and 0.089 ps at ss (0.027 steps), while the first edge is up to 0.28 ps off at tt and 4.9 ps at
ss. The third edge of the last hold at ss fell past the end of that run. The second edge is
therefore settled, and two periods a code is the shortest hold that gives it. A change within a
one-period hold cannot avoid the cell's activity, because the output edge of one code (57 ps
after the tap at tt, 77 ps at ss) comes after the falling edges of the next code's phases have
entered the cell. The mixing node still remembers that falling edge when the next rising edge
begins (see the ss rows under Failures and fixes), so the first rising edge after a change
mixes two codes.

With settled codes the steps into codes 8, 16, 32 and 48 read 1.87 to 1.93 ps at tt (0.57 to
0.59 steps) and 2.42 to 2.55 ps at ss, the short step from w = 7 into the next phase that the
exploratory decks found. The cell is not changed. The bench logs the first-edge table next to
the settled one in every run, as a record of this effect, and the rows read only the settled
table.

### Bench figures

The star bench's figures at 4.8 GHz come from the schematic at each corner's nominal lock
point, through `signoff sim signoff/jesspinedll.toml star --corner X`.

| corner | step_min_ps | step_max_ps | dnl_steps | inl_steps | monotonic | smallest step | run folder |
|---|---|---|---|---|---|---|---|
| tt | 1.6658 | 3.8433 | 0.4883 | 0.8010 | 1 | 63 to 0 (the wrap) | `build/run_star/t1_star_tt/spec/star/tt` |
| ss | 2.4442 | 3.5538 | 0.2491 | 0.3163 | 1 | 55 to 56 | `build/run_star/star_ss/spec/star/ss_wscale_1.0` |
| ff | 2.1779 | 3.9954 | 0.3309 | 0.5543 | 1 | 48 to 49 | `build/run_star/star_ff/spec/star/ff_wscale_1.0` |

pi_monotonic and pi_dnl are met at all three corners. At tt the margin on pi_dnl is 0.012
steps. The far tap locks there with ph8 1.56 ps late, which shortens the spacing from ph7 to the
next ph0. The eight steps from code 56 to code 0 add up to 24.72 ps, against 26.32 ps for codes
0 to 8, and the wrap is the shortest of them. Every other step from w = 7 into the next phase
reads 1.85 to 1.89 ps (0.57 steps), so the cell alone leaves about 0.07 steps of margin at tt. The corner crossings'
tables (slow and cold, fast and hot at low supply) were taken with one period a code and have not
been taken again.

## Failures and fixes

| what failed | cause | fix | runs |
|---|---|---|---|
| concave steps, 0.34 to 1.36 steps at tt (rising) | late tri-state legs fought the early legs between the two edges | late legs cut off by early (three-device legs) | tt_a, r_tt_m1 |
| wrap step moved from 0.42 to 1.47 steps when the load on late went from 8 to 4 fins | the trees drove the legs' gates directly, so their edges followed every fin of load | an inverter after each tree | r_tt_ld4, r_tt_ld12, s_tt_m3 |
| mixing node short of the rail at ss (0.58 V) | ideal mixing capacitor at 1.2 and weak legs at ss | MOS capacitors in its place | s_ss_m5, t_ss_c40 |
| falling wrap step 0.36 at ss | lvt p legs weak at ss | slvt p legs (0.95 to 1.04 after) | y_ss_D, H_ss |
| rising wrap step 1.7 to 1.8 at ss | the mixing node was still settling high when the next edge began, so at code 7 the early unit started from 0.63 V against 0.66 V at code 8 | late driver's pull-up one flavour slower than early's | I_ss, O7_ss |
| falling step 31 to 32 of 1.53 steps at ss, tt rising 0.64 there | half the select and enable gates hung on the ideal code sources and half on the cell's own inverters, so gates bounced differently under the edges | both polarities of every code bit come from inverters in the cell | full_ss, chk_ss, full2_ss |
| steps into codes 8, 16, 32, 48 and 0 short or negative in the star bench (wrap -0.81 ps at tt, DNL 1.25 steps) | the bench held each code one period, so it read the first edge after each change, before the cell had run a whole cycle at the new code | two periods a code, reading the last edge of each hold; the cell is unchanged | settle_tt, settle_ss, star at tt, ss and ff in build/run_star |
