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

## Failures and fixes

| what failed | cause | fix | runs |
|---|---|---|---|
| concave steps, 0.34 to 1.36 steps at tt (rising) | late tri-state legs fought the early legs between the two edges | late legs cut off by early (three-device legs) | tt_a, r_tt_m1 |
| wrap step moved from 0.42 to 1.47 steps when the load on late went from 8 to 4 fins | the trees drove the legs' gates directly, so their edges followed every fin of load | an inverter after each tree | r_tt_ld4, r_tt_ld12, s_tt_m3 |
| mixing node short of the rail at ss (0.58 V) | ideal mixing capacitor at 1.2 and weak legs at ss | MOS capacitors in its place | s_ss_m5, t_ss_c40 |
| falling wrap step 0.36 at ss | lvt p legs weak at ss | slvt p legs (0.95 to 1.04 after) | y_ss_D, H_ss |
| rising wrap step 1.7 to 1.8 at ss | the mixing node was still settling high when the next edge began, so at code 7 the early unit started from 0.63 V against 0.66 V at code 8 | late driver's pull-up one flavour slower than early's | I_ss, O7_ss |
| falling step 31 to 32 of 1.53 steps at ss, tt rising 0.64 there | half the select and enable gates hung on the ideal code sources and half on the cell's own inverters, so gates bounced differently under the edges | both polarities of every code bit come from inverters in the cell | full_ss, chk_ss, full2_ss |
