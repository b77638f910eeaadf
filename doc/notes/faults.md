# Planted faults

Each planted fault is a patch under `tests/faults/` that puts a slip a designer could make into a
copy of the tree. Sign-off applies it with `patch -p1` from the project root, runs the fault's
build step, and reruns one row at every corner of that row. The row must then fail where it
passes on the clean tree, and a crash or a bench that stops without a figure does not count as
a catch. Every CI run plants every fault, so each fault is aimed at the shortest bench that
carries a row it misses at every corner. The first lines of every patch say that it is a
deliberate test bug.

| fault | slip | row that catches it | bench of the rerun |
|---|---|---|---|
| `logic_period_count_s8.patch` | the period edge count in `dll_ctrl` runs over s8 as well as s0 to s7 | logic_bench (logic.failures) | logic, tt only |
| `loop_capacitor_tenth.patch` | the loop capacitor in `dll_core` is entered as 0.02 pF in place of 0.2 pF | loop_bw_max (model.bw_max_mhz) | model, every corner |
| `pi_late_leg_half_width.patch` | the interpolator's late leg of weight 4 has 2 fins in place of 4 | pi_dnl (star.dnl_steps) | star, every corner |
| `flow_input_clock_period.patch` | clk_lg is constrained at the 4.8 GHz input clock's 208.3 ps in place of its own 1666.7 ps | flow_slack_slow (flow.slack_slow_ps) | flow, once |

The entries in `signoff/jesspinedll.toml` are:

```toml
[[fault]]
patch = "tests/faults/logic_period_count_s8.patch"
build = "make -s -C model clean logic"
fails = "spec:logic_bench"

[[fault]]
patch = "tests/faults/loop_capacitor_tenth.patch"
fails = "spec:loop_bw_max"

[[fault]]
patch = "tests/faults/pi_late_leg_half_width.patch"
fails = "spec:pi_dnl"

[[fault]]
patch = "tests/faults/flow_input_clock_period.patch"
fails = "spec:flow_slack_slow"
```

To run a fault by hand, copy the tree and patch the copy, never the tree itself:

    mkdir -p build/faultcopy_NAME && git archive HEAD | tar -x -C build/faultcopy_NAME
    cd build/faultcopy_NAME && patch -p1 < tests/faults/NAME.patch && make -s all
    signoff sim signoff/jesspinedll.toml BENCH --corner C --out build/run/NAME

Every run folder below lies under the copy, for example
`build/faultcopy_pileg/build/run/pileg_star_tt`. CPU times are user plus system from
`/usr/bin/time` or the bench's own log, taken on the shared 8-core machine with other benches
running beside them.

## Period edge count over s8

The controller counts the edges of the sampled word twice: over all nine samples for the line
(edges_line) and over s0 to s7 for one period (edges_period). With the patch the period loop
also takes the pair s7 and s8. At lock s8 equals s0, so the extra pair only adds the wrap edge
and the count stays at two. The count changes only when the sample falls between the rise (or
the fall) of ph0 and that of ph8 while ph8 lags ph0. The word then reads three period edges, is
taken for a harmonic, and the logic drops lock and searches again. At the clean lock point that
gap is about 0.1 ps of the 208 ps period, so the clk_lg skew sweep in 1 ps steps hits it once.

The logic bench therefore holds the loop at a static error of 3 ps either way (the model's
`static_error_ps`, which moves the detector's feedback edge and is 0 in every other case) and
steps the clk_lg skew in 0.25 ps steps from 1 ps before to 1 ps after the gap, at both edges of
ph0. Each step must keep lock to one period with no loss. With ph8 early the sample sees ph8
and ph7 at the same level, so the patched count does not change there, and only the case with
ph8 late catches the fault.

| run | tree | logic.failures | skew sweep | +3 ps case | -3 ps case |
|---|---|---|---|---|---|
| `build/faultcopy_logic_clean/build/run/logic_clean` | clean | 0 (41 passed) | 209 of 209 | 42 of 42 | 40 of 40 |
| `build/faultcopy_logic_fault/build/run/logic_fault` | patched | 2 (39 passed) | 208 of 209 | 16 of 42 | 40 of 40 |

Both runs are `signoff sim signoff/jesspinedll.toml logic` at commit dc6b4a8 on 2026-12-22, on
the committed tables at tt (model around the Verilated logic). In the +3 ps case the error at
lock is 3.10 ps, 24 of the 42 skews lie inside the gap, and the patched logic loses all of them
and the two at its ends (skews 112.95 to 115.95 ps and 8.78 to 11.78 ps). Each run took about
8 s of CPU (7.9 s patched, 8.8 s clean, the reset test included). The build step rebuilds the
Verilated models from the patched RTL, so that a copied build that is newer than the patched
`dll_ctrl.sv` never runs the clean logic. It took 21.9 s of CPU.

## Loop capacitor at a tenth

The loop capacitor `cloop` in `dll_core` is written as 0.02 pF. The pump current then charges a
tenth of the capacitance, and the loop bandwidth, Icp (dD/dV) / (2 pi C D), rises tenfold at
every lock point. The model bench reads the value from the same parameter, for its tables and
for the model, so every corner sees it.

| corner | clean bw_max_mhz | patched bw_max_mhz | patched bw_ratio | patched lock_sweep | patched false_lock_rejected |
|---|---|---|---|---|---|
| tt | 65.08 | 650.79 | 0.249 | 22 points | 0 bands |
| ss | 46.25 | 462.46 | 0.185 | 2 points | 16 bands |
| ff | 102.97 | 1029.72 | 0.412 | 31 points | 0 bands |

The patched runs are `signoff sim signoff/jesspinedll.toml model --corner C` at commit b7ce03f
on 2026-12-22, in `build/faultcopy_cloop/build/run/cloop_model_C` (model, on tables that the
block benches measured on the schematic at that corner). The clean figures are the model
bench's on a clean copy of commit ed67403 (spice/ as today), whose tables are kept in
`build/faultscreen/clean_C`. They equal the README's results.

bw_max misses its 120 MHz by a factor of 3.9 or more at every corner, the widest margin of the
model's rows. bw_ratio also misses at every corner, but by a factor of 1.8 at ss, and lock_sweep
by only 2 points at ss. The clean figures at ss are 16 bands, 0 points and a bw_ratio of 0.019.
The model bench took 7.4, 12.0 and 8.0 CPU minutes at tt, ss and ff (the simulations alone
7.3, 11.9 and 7.9), so the rerun adds about 27 CPU minutes to CI.

## Interpolator leg at half width

The late leg of weight 4 in `dll_pi` has 2 fins on each of its six devices in place of 4, so the
codes with step bit 2 set (w = 4 to 7) mix with the wrong weights. At tt the steps out of w = 4,
5 and 6 grow from about 3.6 ps to about 4.6 ps, and the step from w = 7 into the next phase pair
falls from 1.9 ps to -1.1 ps (-1.41 ps at the wrap from code 63 to code 0), so the interpolator
is no longer monotonic.

| corner | clean dnl_steps | patched dnl_steps | patched monotonic | patched step_min_ps | patched step_max_ps |
|---|---|---|---|---|---|
| tt | 0.4900 | 1.4327 | 0 | -1.41 | 4.69 |
| ss | 0.2491 | 0.9401 | 1 | 0.19 | 4.26 |
| ff | 0.3621 | 1.1779 | 0 | -0.58 | 4.90 |

A step is 3.26 ps at 4.8 GHz. The patched runs are `signoff sim signoff/jesspinedll.toml star
--corner C` at commit 3d7a0c9 on 2026-12-22, in `build/faultcopy_pileg/build/run/pileg_star_C`
(schematic). pi_monotonic also fails at tt and ff, but holds at ss, so the fault is aimed at
pi_dnl, which it misses by 0.44 steps or more at every corner. The skew rows still pass (0.0067,
0.0094 and 0.0048 ps). The star bench at wscale 1 took 7.4, 4.9 and 6.1 CPU minutes at tt, ss
and ff, so the rerun adds about 18 CPU minutes to CI. No shorter bench carries an interpolator
row.

The clean runs are the same bench on a clean copy of commit 94d86b1, in
`build/faultcopy_clean/build/run/clean_star_C`, monotonic at every corner, with figures equal to
the README's. The star benches' lock search moved into `bench/star_lock.sh` between the two
commits, and `spice/` is the same in both.

## Attempts that were not kept

### Pump reference resistor at half value

The pump reference's unit resistor at 22.5 kohm in place of 45 kohm raised bw_max to 158 MHz at
ff. By the same ratio of about 1.5, tt would reach about 100 MHz and ss about 70 MHz (estimates
from the README's clean figures), both inside 120 MHz. Only ff was run, and the patch was
deleted.

### Band bits swapped in the stage

A swap of two band bits in `dll_stage_half` only renames which code switches which bank
capacitor, so the patched line table is the clean one with its bands renumbered. The model's
figures were first estimated that way, on the clean tables of each corner with the bands
permuted (model on schematic tables, an estimate, in `build/faultscreen`):

| bits swapped | tt: bands rejecting false lock, unlocked points | ss | ff |
|---|---|---|---|
| 0 and 1 | 16, 0 | 16, 5 | 16, 0 |
| 0 and 2 | 16, 22 | 6, 8 | 2, 17 |
| 0 and 3 | 7, 9 | 6, 0 | 16, 20 |
| 1 and 2 | 16, 7 | 7, 0 | 2, 4 |
| 1 and 3 | 11, 5 | 4, 0 | 2, 25 |
| 2 and 3 | 16, 0 | 16, 0 | 11, 11 |

The bench runs agree with the estimates. Bits 2 and 3 at tt gave 16 bands and 0 points
(`build/faultcopy_bandswap/build/run/bandswap_model_tt`, commit ed67403 with that patch), so
that swap is not caught at tt. Bits 1 and 3, which miss false_lock_rejected at every corner by
the estimate, gave 11 bands and 4 points at tt and 2 bands and 25 points at ff
(`build/faultcopy_band13/build/run/band13_model_C`, commit 1860537). The same estimate on the
loop capacitor fault gave its bench figures exactly.

At ss the bench stopped without a figure, both for bits 1 and 3 and for bits 0 and 2
(`build/faultcopy_band02/build/run/band02_model_ss`, commit 94d86b1), after 14.5 and 11.0 CPU
minutes. The model bench sizes the runs of line bands 1 to 14 by a straight line in the band
code between bands 0 and 15. A band far off that line (band 2 with bits 1 and 3 swapped, band 1
with bits 0 and 2) stayed too short to settle in all three attempts. A bench that stops is no
catch, so neither swap was kept, and the loop capacitor fault took their place.

## Logic clock constrained at the input clock

The logic runs on clk_lg, which the divider makes at an eighth of the input clock, so its
constraint is 1666.7 ps at the highest input frequency. A constraint written at the input
clock's own 208.3 ps asks the flow to close paths that clk_lg never has to. The flow still routes
without a violation, but neither corner's timing closes, and both slack rows fail by more than a
nanosecond.

| run | tree | violations | slack_slow_ps | slack_fast_ps | CPU |
|---|---|---|---|---|---|
| `build/flowcopy_clean/build/run/flow_clean` | clean copy of commit 4a06f13, 2026-12-23 | 0 | 81.9 | 24.5 | 7.3 min (413 s user, 21 s system) |
| `build/faultcopy_flow` | patched copy of commit 421341d, 2026-12-23 | 0 | -1309.7 | -1003.4 | 10.6 min (572 s user, 64 s system) |

Both runs are `signoff sim signoff/jesspinedll.toml flow` (stock ORFS ASAP7 flow, routed layout
of the logic). The flow's settings and the clean run are described in doc/notes/logic-flow.md.
