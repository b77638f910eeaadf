# Measurement tool

`meas` reads the tables that ngspice writes with `wrdata` and prints figures as `name = value` lines, which the benches pass on to signoff. The file must be written with `set wr_singlescale` and `set wr_vecnames`, so that it has one time column and a header of names. Edges are rising crossings of a level that you give with `--level V`, or with `--vdd V` for half the supply.

You build it with `make -C meas` (the binary is `build/bin/meas`) and run its unit tests with `make -C meas test`. `meas SUBCOMMAND --help` lists the options of one subcommand.

## Cycles

`delay`, `trace` and `spacing` follow each edge of the first signal down a chain of signals. A hop takes the first edge of the next signal at or after the current one, but only if it comes before the next cycle's edge on the current signal. A pulse that is lost on the way therefore marks its own cycle as lost, and it is never paired with a later cycle's edge. This holds only while each hop is shorter than a period, so you must name intermediate phases with `--via` when the line is longer than a period. When `--input` names the clock at the line's input, every cycle is counted from an input edge, and a pulse lost before the first tap is caught as well.

A cycle whose chain runs off the end of the data is left out quietly. A cycle lost inside the window is an error.

## Subcommands

| subcommand | measures | figures |
|---|---|---|
| `edges FILE SIGNAL` | crossing times in seconds, one a line (`--fall` for falling edges) | none |
| `delay FILE FROM TO` | delay from FROM to TO over the window | `delay_ps`, `delay_min_ps`, `delay_max_ps`, `delay_count` |
| `lock FILE --period PS --phases P0,...,P8` | phase error and spacings over the last cycles | `phase_err_ps`, `phase_err_mean_ps`, `err_pp_ps`, `err_drift_ps`, `span_ps`, `spacing_0_ps` to `spacing_7_ps`, `ph7_ph0_ps`, `locked` |
| `trace FILE --phases P0,P8 --period PS` | error of every cycle, e(n) = P8(n) - P0(n+1) | rows of `n time_ns error_ps` |
| `compare TRANSISTOR MODEL` | agreement of the model's error trace with the transistor loop's | `step_err_pct`, `initial_err_ps`, `worst_cycle`, `cycles` |
| `spacing FILE --phases P0,...,P8 --period PS --cycles N` | mean adjacent spacings over the last N cycles | `spacing_0_ps` to `spacing_7_ps`, `worst_spacing_err_ps` |
| `power FILE CURRENT --vdd V --from T --to T` | mean supply power over the window | `power_mw` |
| `mean FILE SIGNAL --from T --to T` | mean of a signal over the window, in its own unit | `mean` |
| `skew FILE --signals S1,S2,... --input SIGNAL --period PS --cycles N` | worst spread of the signals' edges within one input cycle | `skew_ps`, `skew_rise_ps`, `skew_fall_ps` |
| `steps FILE --outputs O1,... --input SIGNAL --period PS --start T --hold T --codes N` | interpolator step table from a code schedule | `step_0_ps` and on, `step_max_ps`, `step_min_ps`, `dnl_steps`, `inl_steps`, `steps`, `monotonic` |
| `arbiter FILE --ref R --fb F --ref-tap R --fb-tap F --decision D --output O --clock C --skews S1,... --period PS --from T` | where an arbiter's decision flips over a sweep of skews, one a cycle | `source_flip_ps`, `tap_flip_ps`, `monitor_flip_ps`, each with `_gap_ps`, `decisions`, `early_decisions`, `output_reads`, `output_rail_margin` |
| `superpose FILE --out TABLE [--rows FILE]` | line table of the band bank superposed from bands 0, 1, 2, 4 and 8, against the measured bands | `superposition_err_ps`, `superposition_err_pct`, `worst_band`, `worst_vctrl_v`, `compared`, `passes_differ` |

Times on the command line are in seconds and periods in picoseconds.

### delay

The window (`--from`, `--to`) selects cycles by their FROM edge, and a TO edge past the window still counts. The first three cycles that reach TO open the window and are never used, because the first pulses after a start can be narrowed. A window with no complete pair is an error, and so is one whose delays spread by more than `--spread` (3 ps by default), since such a window holds no settled delay. `--input` and `--via` work as described under Cycles.

For a line longer than a period, you measure from the first tap to the replica through the taps between them:

```
meas delay lock.dat 'v(tap0)' 'v(xcore.rep8)' --via 'v(tap4)' --vdd 0.7 --from 9e-9 --to 13e-9
```

Note that at a slow corner the first pulses after a start can be lost on the way, so the window may open several cycles after the first input edge. A deck that measures the line from its start must run long enough to leave complete cycles after that.

### trace

Each row holds the cycle count n (0 at the first cycle in the window), the time of P0(n+1) in nanoseconds and the error in picoseconds. The window selects cycles by P0(n+1), so you set `--from` to the time at which the detector is enabled. Two P0 edges of consecutive cycles must lie between half and one and a half periods apart, which catches a P0 edge lost when there is no `--input`.

### compare

TRANSISTOR is the output of `trace`. MODEL holds rows of `n error_ps`, with an optional header line. Both are aligned on their first row, and the cycle numbers of each file must rise by one from row to row. `step_err_pct` is the largest |e_tr(n) - e_model(n)| over the compared cycles as a share of |e_tr(0)|, and `worst_cycle` is the row where it occurs. By default every common cycle is compared, and `--cycles N` limits this to the first N. The following are errors:

- fewer than 10 common cycles, or `--cycles` under 10
- a transistor start error |e_tr(0)| under 5 ps, which is too small to judge
- a row with the wrong number of fields or a field that is not a number

### spacing

The last N cycles must all be complete, and consecutive P0 edges are checked against the period as in `trace`. `worst_spacing_err_ps` is the largest |spacing_k - period/8|. To take the spacing from ph7 to the next cycle's ph0 at a tap that has no ph8, you name its ph0 again as P8, since the hop from ph7 takes the first ph0 edge after it.

### mean

The mean is taken by the trapezoid rule over the samples, with the window clipped to the data within a rounding slack. It is printed with six significant digits, since a pump's residual current can be a few nanoamperes. You give a window of whole input cycles when the signal repeats every cycle, so that the mean does not depend on where the window starts.

### skew

Each signal is chained from its own input edge, through the `--via` phases, as described under Cycles, and the spread of one cycle is its latest signal edge less its earliest. Rising and falling edges are chained separately, each from the input's edge of the same kind. The figures are the worst spread over the last N cycles that reach every signal: `skew_rise_ps` over rising edges, `skew_fall_ps` over falling edges and `skew_ps` over both. A cycle lost among them, or consecutive input edges more than half a period off the period, is an error.

For the lane clocks of the star at code 0, you chain through the far tap's ph0:

```
meas skew star.dat --signals 'v(lane0),v(lane1),v(lane2),v(lane3)' --input 'v(ckin_p)' --via 'v(tap0)' --period 208.333 --cycles 2 --vdd 0.7
```

### steps

Each output holds a code for `--hold` from its own start (`--start` takes one time for every output, or one for all) and moves to the next code `--codes` times in all. A code's delay is the output's last rising edge in the code's slot, less the last input edge before it. That delay lies within a period and cannot tell its own cycle, so it is unwrapped to lie within half a period of the previous code's delay. A step of more than half a period is therefore read as its wrap. The steps of the outputs are taken in the order given, `codes - 1` from each, and `step_k_ps` lists them in that order.

The unit of `dnl_steps` and `inl_steps` is the period over `--resolution` (64 by default, eight steps for each of eight phases). `dnl_steps` is the largest |step / unit - 1|, and `inl_steps` the largest distance of the running sum of the steps from the ideal position. `monotonic` is 1 when every step has the same sign and none is zero. A slot without a rising edge of its output, or a schedule that runs past the data, is an error. The hold must be a period or more, and the codes must change away from the output's edges, because an edge that starts before a change is counted with the new code.

## Errors

Every subcommand exits with status 1 and a message on a missing file, a missing column, a garbled row or a measurement that cannot be made, and with status 2 and the usage line on a bad or unknown option. It then prints no figures.

### arbiter

Each swept cycle starts at a rising edge of R after `--from`, and takes the nearest edge of F within half a period. Its skew is F's edge less R's, at the arbiter's inputs and at the taps, whose edges are the last before the inputs' edges. The decision D is read 0.85 periods after the earlier input edge, and high means that F came first. The flip is taken midway between the largest skew that reads early and the smallest that reads late, and `_gap_ps` is their distance, negative where the two overlap. A decision between 10% and 90% of the supply, a sweep in which every decision reads the same, and fewer edges than skews are errors. The registered output O is read 0.05 periods ahead of every rising edge of C after the first, and `output_rail_margin` is its least distance from mid-supply there as a share of half the supply.

### superpose

FILE is a line table (a stamp line, then rows of `band vctrl_v delay_ps passes`). The delay of band b at a level is band 0's plus, for each set bit, the bit band's delay less band 0's at the same level, and the point passes where every band it is built from passes. TABLE holds every band, the bit bands as measured and the others superposed, under the stamp line of FILE. Every other band that FILE holds is compared point by point, and `--rows` writes each comparison as `band vctrl_v measured_ps superposed_ps error_ps error_pct`, the error being superposed less measured. `superposition_err_ps` is the signed error of largest magnitude, and `superposition_err_pct` the largest as a share of the measured delay. A missing bit band, a bit band on another grid and a table with no other band to compare are errors.
