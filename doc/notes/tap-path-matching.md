# Tap path matching

The tap path carries each phase from the line's differential outputs to a tap. The phase driver
(dll_drv) at the star centre turns the pair into one rail edge and drives four branches, about
100 fF. Each branch (dll_branch) is the specification's five RC sections (60 ohm, 25 fF) and two
restoring inverters, and the tap carries two monitor loads (dll_load). The spacing budget
(architecture, Budgets, row spacing_error) leaves the driver and tap 0.4 ps sigma per adjacent
spacing at 4.8 GHz, with 10 mV sigma of threshold offset on every transistor.

## Circuit

| cell | stage | devices |
|---|---|---|
| dll_drv | input pair | slvt inverters of 3 fins on in_p and in_n, joined by an rvt cross-coupled pair of 1 fin |
| dll_drv | taper | from sense_b: 6, 24 and 96 slvt fins (the last into the spine), and 6-fin slvt gates tied on sense |
| dll_branch | restoring inverters | 4 slvt fins, then 6 slvt fins |
| dll_load | monitor | 2-fin rvt inverter with 2-fin rvt gates tied as its load |

The ports are unchanged (dll_drv: in_p in_n out vdd vss, dll_branch: in out vdd vss, dll_load:
in vdd vss). The tap still follows in_p. Benches that lump the restoring inverters of other
branches as a capacitor should now use about 0.5 fF a branch (0.23 fF before), and benches that
stand in for the driver's input gates should use 3-fin slvt devices. The driver's input charge
per rail rose from 0.35 fF to 0.37 fF at tt (0.31 fF to 0.33 fF at ss), which is small against
the stage's own load.

## What set the spread

Every device of one path was given 10 mV on its own, one device in each of the nine phase paths
at a time, in the line mismatch bench's circuit at its nominal lock point (tt 25 C: band 1, vctrl
0.30 V; ss 125 C: band 0, vctrl 0.3724 V). The shift of each tap's rising edge against the
line's differential crossing, averaged over three cycles, is that device's share, and the root
sum of squares over the devices is the path's sigma. A spacing takes two independent paths, so
its sigma is 1.41 times the path's. The figures are from the schematic (scratch decks under
`build/tap/explore`, folders `sens_base_tt` and `sens_base_ss`).

| device (old circuit) | tt 25 C | ss 125 C | why |
|---|---|---|---|
| dll_branch Nrestore_down (2 lvt fins) | 0.56 ps | 0.96 ps | it decides on the spine's edge, 0.018 V/ps at tt and 0.0094 V/ps at ss |
| dll_drv Nout_up (64 lvt fins) | 0.52 ps | 0.91 ps | its current alone charges the spine, which takes 19 ps at tt and 33 ps at ss |
| dll_drv Nsense_up (3 lvt fins) | 0.41 ps | 0.52 ps | it decides on the line's edge (0.034 V/ps) and drives a fan-out of about 5 |
| dll_drv Nmid_down (16 lvt fins) | 0.23 ps | 0.35 ps | it switches on the slow sense edge (0.036 V/ps at tt) |
| dll_drv Nsense_b_down | 0.14 ps | 0.16 ps | it reaches sense through the cross-coupled pair |
| every other device of the driver and branch | 0.20 ps | 0.35 ps | root sum of squares |
| both monitor loads | 0.007 ps | 0.009 ps | the tap's edge is fast (0.14 V/ps at tt) |
| path | 0.93 ps | 1.52 ps | |
| spacing (1.41 times the path) | 1.31 ps | 2.14 ps | the bench measured 1.36 ps and 2.27 ps |

Random offsets on the drivers alone, the branches alone and the monitor loads alone agree with
these figures. Two seeds (11 and 12, 18 paths a group, folder `rand_old_tt`) gave 0.68 ps,
0.53 ps and 0.006 ps of path sigma at tt, against 0.73 ps, 0.58 ps and 0.007 ps from the
sensitivities.

Four devices set nearly all of it. Two decide on a slow edge, where 10 mV moves the crossing by
the offset over the slope (Nrestore_down at 10 mV over 0.018 V/ps is 0.55 ps), and one times a
long edge with its own current, which 10 mV moves by about 3%. The monitor loads do not matter.

## Attempts

Each attempt was run with the same sensitivity decks at tt, and at ss where shown (folders
`sens_ATTEMPT_CORNER`, with the circuit now as `sens_T_tt` and `sens_T_ss`). Power is that of
the nine drivers with four real branches each (36 branches) on their own supply, at tt, 4.8 GHz
and the same lock point, with the monitor loads on a supply of their own (folders `pwsplit_*`).
The old circuit drew 2.88 mW there.

| attempt | change | path sigma tt | path sigma ss | spine slope tt | drivers and branches |
|---|---|---|---|---|---|
| old | | 0.93 ps | 1.52 ps | 0.018 V/ps | 2.88 mW |
| A | old driver with slvt in its last two stages, branch in slvt with 4 and 8 fins | 0.79 ps | | | |
| C | taper of 8, 28 and 96 slvt fins from sense_b, branch as A | 0.57 ps | | 0.031 V/ps | |
| B | C with a 2-fin lvt cross-coupled pair | 0.60 ps | | 0.029 V/ps | |
| E | C with slvt input pair | 0.53 ps | 0.84 ps | 0.031 V/ps | 3.15 mW |
| I | E with 32 and 128 fins in the last two stages, branch with 6 and 10 fins | 0.52 ps | 0.75 ps | 0.038 V/ps | 3.31 mW |
| N1 | taper of 6, 24 and 96 fins, branch in lvt with 4 and 6 fins | 0.59 ps | | 0.029 V/ps | 2.98 mW |
| N2, first version | N1 with the branch in slvt, twin inverter on sense without a load | 0.52 ps | 0.85 ps | 0.029 V/ps | 3.03 mW |
| N2 | the twin's gates tied as capacitors (see Collapse at ff) | 0.52 ps | 0.85 ps | 0.029 V/ps | 3.01 mW |
| N3 | taper of 6, 20 and 80 fins, branch with 3 and 6 fins | 0.56 ps | | 0.025 V/ps | 2.97 mW |
| N7 | taper of 6, 22 and 88 fins, branch as N2 | 0.57 ps | | 0.027 V/ps | 2.99 mW |

The taper does most of the work: the input pair now drives a fan-out of 2 instead of about 5, so
its edge is fast and its current counts little, and each later stage switches on a fast edge. A
stronger cross-coupled pair fights the input pair and adds to the spread. A larger output stage
steepens the spine and helps most at ss, but it costs power, and 128 fins (I) were 0.31 mW over
the budget. N2 is the circuit now.

| device (N2) | tt 25 C | ss 125 C |
|---|---|---|
| dll_branch Nrestore_down | 0.28 ps | 0.47 ps |
| dll_drv Nsense_b_down | 0.26 ps | 0.32 ps |
| dll_drv Nout_up | 0.22 ps | 0.50 ps |
| dll_drv Nfirst_up | 0.16 ps | 0.21 ps |
| dll_drv Nsecond_down | 0.14 ps | 0.21 ps |
| path | 0.52 ps | 0.85 ps |

## Results

The line mismatch bench measured the reworked tap path with 20 fixed seeds at 4.8 GHz, each seed
locked on its own far tap (schematic with wire loads). Run it with

    JOBS=2 signoff sim signoff/jesspinedll.toml line_mismatch --corner tt --out build/tap/mm_tt

and the same with `--corner ss`. The bench now stands in for the other three branches of each
phase with their RC sections and their restoring inverters' gates tied as capacitors (1.2 fF at
tt, about a fifth less than the 1.5 fF that three switching inverters take, against about 100 fF
of spine). The old rows are from Line mismatch bench, section Figures.

| circuit, corner | run folder | stage sigma | tap sigma | tap worst | branch sigma |
|---|---|---|---|---|---|
| old, tt 25 C | Line mismatch bench | 0.43 ps | 1.39 ps | 3.83 ps | 1.36 ps |
| old, ss 125 C | Line mismatch bench | 0.49 ps | 2.29 ps | 6.79 ps | 2.27 ps |
| N2, first version, tt 25 C | `build/tap/mm_tt_first` | 0.43 ps | 0.90 ps | 2.43 ps | 0.83 ps |
| N2, tt 25 C | `build/tap/mm_tt` | 0.43 ps | 0.90 ps | 2.43 ps | 0.82 ps |
| N2, ss 125 C | `build/tap/mm_ss` | 0.47 ps | 1.29 ps | 3.45 ps | 1.24 ps |

The branch sigma (a tap spacing less the line's own) fell from 1.36 ps to 0.82 ps at tt and from
2.27 ps to 1.24 ps at ss. It is still about twice the 0.4 ps that the budget leaves. At tt the
worst tap spacing error over all seeds (2.43 ps, seed 18) is inside the specification's 3 ps.
At ss it is 3.45 ps (seed 16), and five seeds of twenty exceed 3 ps there. This bench shows one
tap with the line locked open-loop, not the four taps and the static error that the spacing row
covers.

The line's range rows stay met with the new driver on its outputs (schematic, line bench):

| corner | run folder | f_high | f_low | overlap | CI run before the rework |
|---|---|---|---|---|---|
| ss 125 C | `build/tap/line_ss125_final` | 5.32 GHz | 0.74 GHz | 25.5% | 5.38 GHz, 0.74 GHz, 26% |
| ff -40 C | `build/tap/line_ff_m40` | 10.83 GHz | 2.14 GHz | 40.9% | 11.25 GHz, 2.14 GHz, 44% |

## Power

At tt the nine drivers and 36 branches draw 3.01 mW, 0.01 mW over the 3 mW budget for drivers and
branches, against 2.88 mW before. The 72 monitor loads draw 0.07 mW instead of 0.30 mW, so the
spine with its loads draws less than before (3.08 mW against 3.18 mW). At ss 125 C the drivers
and branches draw 3.12 mW (2.87 mW before). The figures are from the power decks described under
Attempts (folders `pwsplit_final2_tt`, `pwsplit_final2_ss`, `pwsplit_base_tt` and `pwsplit_base_ss`).

## Monitor load

A tap sees only the monitor's input inverter and what that inverter's output carries. dll_load is
now that inverter with the sampler's gate load tied on its output (four transistors instead of
ten). With the new driver and branch, the taps' delays did not move by more than 0.001 ps at tt
or at ss when the old load was swapped for the new one (folders `pwsplit_final2_oldload_*` and
`pwsplit_final2_*`).

## Collapse at ff

The first version of N2 kept the old driver's twin inverter on sense, without its load. The line
bench then stopped at ff -40 C with "Timestep too small" at the first edges (at 0.25 ns, three
times, in `build/tap/line_ff_m40_first`). Short runs of its band 0 deck (`build/tap/ffline`)
showed that the twin's unloaded output caused it: the deck ran to its end with the old driver,
with the twin given a load, with no twin, and with the twin's gates tied as capacitors, which is
the circuit now. It still stopped with the new driver in lvt throughout, and with 64 output fins.

The whole loop's transient collapses at ff -40 C at a sixtieth of the period (Whole loop on
transistors: time step and solver, section Collapse at ff), and that collapse needed the drivers
and branches in the deck. A short deck of the input buffer, line, bias, nine drivers, four branches on every phase and two
monitor loads on every tap (the core's spine without the detector, pump, divider, sampler and
logic) was run at ff -40 C, band 5, vctrl 0.306 V, for 3 ns with trap, KLU and a largest step of
3.47 ps (folders `build/tap/explore/ff_*`).

| driver and branch | monitor load | result |
|---|---|---|
| old | old | "Timestep too small" at 1.18 ns (node xline.xstage0.mid_n) |
| new | new | ran to 3 ns, and to 10 ns in a second run |
| new | old | ran to 3 ns |
| old | new | ran to 3 ns |

The old load's last inverter also drives nothing but its wire, like the twin above.

The whole loop does not follow the short deck. The whole-loop deck of the ff collapse (band 5,
vctrl preset 0.3034 V, 0.6 ns at a largest step of 3.47 ps, trap and KLU, with the logic through
d_cosim) was run with the old cells and with the new dll_drv, dll_branch and dll_load in their
place (`build/tap/wholeff/old` and `new`). Both stopped with "Timestep too small", the old cells
at 0.137 ns and the new ones at 0.096 ns (node xcore.xrx.mid_n), so the rework does not remove the
collapse, and the bench's hundred-and-twentieth step at ff stays.

## What is left

The tap path misses its 0.4 ps share of the spacing budget at both corners after the attempts
above. Its best figures are 0.82 ps at tt and 1.24 ps at ss (branch sigma, N2). Three devices
still set most of it, each near its floor for a single rail at this power:

- the driver's input nmos, which decides on the line's edge (about 0.03 V/ps at both corners);
- the restoring inverter's nmos, which decides on the spine's edge (0.029 V/ps at tt, 0.016 V/ps at ss);
- the output pmos, whose current alone times the spine's edge.

A steeper spine edge helps the last two, but 128 output fins (attempt I) cost 0.31 mW over the
budget for 0.75 ps at ss instead of 0.85 ps (path sigma). Two techniques that average were not
tried: an input stage that decides on the crossing of in_p and in_n, so that both slopes count,
and averaging between adjacent phases at the star centre, which would also average the line's
own stage errors but ties ph0 and ph8 to the same neighbours.

The drivers and branches are also 0.01 mW over their 3 mW budget at tt (see Power). The whole
loop's collapse at ff -40 C at a sixtieth of the period is still there with the new cells (see
Collapse at ff).
