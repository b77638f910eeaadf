# Logic flow

The calibration logic (top `dll_logic`, from `rtl/dll_ctrl.sv`, `dll_regs.sv`, `dll_cdc.sv` and
`dll_logic.sv`) is taken through the stock OpenROAD flow of the ASAP7 kit to a routed layout.
The flow bench, `bash flow/run.sh` under signoff, runs synthesis to detailed routing and fill,
times the routed block once at each corner, and prints the three figures that the flow rows
read. You run it with

    signoff sim signoff/jesspinedll.toml flow --out build/run/NAME

and the flow's own folders land in `build/run/NAME/spec/flow/tt/orfs`.

## Settings

| setting | value | reason |
|---|---|---|
| clocks | clk_lg 1666.7 ps (600 MHz), reg_clk 5000 ps (200 MHz) | the highest rate of each |
| uncertainty | 30 ps, setup and hold | |
| derate | 0.95 early, 1.05 late, on cells and nets | the specification's 5% |
| corners | slow (SS libraries) and fast (FF), both repaired; synthesis at slow | `CORNER = WC`, `CORNERS = slow fast` |
| cells | RVT, with LVT offered to the timing repair | `ASAP7_USE_VT = RVT LVT` |
| adders | gates from ABC, no HAxp5 or FAx1 cells | `ADDER_MAP_FILE` left empty (see Attempts) |
| repair margins | setup 100 ps, hold 25 ps | |
| floorplan | core utilisation 45%, aspect 1, margin 2 um, placement density 0.6 | |
| threads | 2 (`NUM_CORES`) | |

The sampler's outputs (sample, early_late, win_lo, win_hi) get an input delay of half a clk_lg
period, 833.3 ps, because `dll_sample`'s latches pass each decision just after the falling edge
of clk_lg (Calibration logic, section Reading the sampler). Their edge count reaches `hold_q` through
about 1 ns of RVT logic at the slow corner, which leaves about 165 ps of negative slack, so the
repair is allowed LVT cells. The outputs to the line and the trims (hold, en, band, trim_ref,
trim_fb) have 333 ps of output delay, and the register port 1000 ps each way of reg_clk.

The arbiter's decision (early) gets the sampler's 833.3 ps as its late input delay. `dll_arb`
ends in a flop on the rising edge of clk_lg, so early really moves one clock-to-output time after
the edge at which `dll_ctrl` reads it. The late figure is therefore pessimistic, and the early
input delay is 0 ps, so that the hold check is made against that same edge. The path from early
through the trial's majority and the next trial code to `code_q` is the slowest setup path at
both corners (98.0 ps at slow).

The four rail flags (rail_lo, rail_hi, near_lo, near_hi) come from continuous comparators and
switch at any time, so they are a false path into the two flops on clk_lg that `dll_ctrl` gives
them. `check_setup` therefore lists them and rst_n as inputs without input delay, and the first
synchroniser flops as unconstrained endpoints.

The crossings between clk_lg and reg_clk are bounded to one clk_lg period of data path
(`set_max_delay -ignore_clock_latency`) and have no hold check, since each goes through the
synchronisers and the handshake of `dll_cdc`. rst_n is a false path and has no input delay, so
`check_setup` lists it as an unconstrained input.

## How the figures are read

Each corner is timed in a separate OpenROAD session (`flow/report.tcl`) that loads only that
corner's libraries, as the flow lists them, reads the routed database and the committed
constraints, propagates the clocks and annotates the flow's OpenRCX extraction
(`6_final.spef`). A missing SPEF stops the bench. The worst of setup and hold (recovery and
removal included) is the corner's slack. Violations are the routing DRC left by the last
iteration of the detailed router plus the antenna violations of `check_antennas`. The router's
count must agree with the lines of its DRC report, both sessions must give the same antenna
count, and every key must appear exactly once in each session's log, or the bench fails.

In the run before the offset calibration, the unannotated drivers after the SPEF was read were
the two unused write_data inputs, the unused sum outputs of some half adders and the dummy loads
of the clock tree, none of which drives a load. The present run reports 21 of them, which were
not itemised.

## Results

The logic now contains the offset calibration, the trims and the rail check. The figures of the
logic before them are given beside the present ones.

| figure | with the offset calibration | before it |
|---|---|---|
| violations (routing DRC, antenna) | 0 (0, 0) | 0 (0, 0) |
| slack at slow | 80.9 ps (hold; setup 98.0 ps) | 81.9 ps (hold; setup 117.8 ps) |
| slack at fast | 24.1 ps (hold; setup 437.4 ps) | 24.5 ps (hold; setup 438.0 ps) |
| cell area, fillers aside | 373.8 um2 | 158.2 um2 |
| core and die | 662.1 um2 and 893.9 um2 | 274.8 um2 and 431.3 um2 |
| cells, fillers aside | 3412 (238 tap, 271 tie, 269 flops) | 1445 (122 tap, 153 tie) |
| utilisation | 56.5% | 57.6% |
| LVT cells | 661 | 204 |
| hold buffers | 332 | 194 |
| wall and CPU time | 15.7 min, 15.5 CPU min (889 s user, 43 s system) | 5.4 min, 7.3 CPU min |
| run | `build/run/flow_cal_noha` | `build/flowcopy_clean/build/run/flow_clean` |

The present run was started at 05:17 UTC on 2026-12-23 in the working tree, with the logic of
commit 7a1f7d7 and the constraints and flow settings committed as 0bc1a09, beside one other flow
run and with no taskset. The earlier run is a clean copy of commit 4a06f13. The figures are the
flow's own, from the routed layout with its extracted parasitics. The picture
`doc/logic-layout.png` shows the metal layers M1 to M7 of the present run and is made by
`$PYTHON_EXE flow/layout_png.py build/run/flow_cal_noha/spec/flow/tt`.

## Attempts

| run | change | slow | fast |
|---|---|---|---|
| `build/run/flow_base` | sampler inputs at 333 ps, hold margin 10 ps | 52.6 ps | 9.5 ps |
| `build/run/flow_u35` | hold margin 50 ps, utilisation 35% | flow stopped | |
| `build/run/flow_h25` | hold margin 25 ps, utilisation 35% | 85.3 ps | 24.2 ps |
| `build/run/flow_u45h25` | hold margin 25 ps, utilisation 45% | 83.9 ps | 23.6 ps |
| `build/run/flow_in833` | sampler inputs at half a period, RVT only | -164.6 ps | 24.3 ps |
| `build/run/flow_lvt` | LVT offered to the repair | 81.9 ps | 24.5 ps |
| `build/run/flow_cal` | offset calibration, half adder cells | flow stopped | |
| `build/flowcopy_early/build/run/flow_early100` | as flow_cal, early at 100 ps for setup | flow stopped | |
| `build/run/flow_cal_noha` | offset calibration, no adder cells | 80.9 ps | 24.1 ps |
| `build/flowcopy_early/build/run/flow_early100_noha` | as flow_cal_noha, early at 100 ps for setup | 84.2 ps | 24.4 ps |

With the kit's half and full adder cells (the flow's default `ADDER_MAP_FILE`), both runs of the
offset calibration stopped in the hold repair after the clock tree with `ODB-1200
InsertBufferBeforeLoads: Load pin '_3890_/SN' is not connected to net` (`_3850_/SN` in the
other), an SN output of a half adder. This is a known OpenROAD fault (OpenROAD issue 10213),
independent of the constraints. Before it stopped, the setup repair had left −580.6 ps at
`code_q[7]` with early at 833.3 ps, on a path through a chain of weak HAxp5 and FAx1 cells, and
+36.3 ps with early at 100 ps. With the adders left to ABC, the same path meets timing with
early at 833.3 ps, so no half adder reaches the repair and nothing in the logic changed. The
synthesised area rose from 276.4 to 301.8 um2 (2113 to 2304 cells) by it.
A hold margin of 50 ps asked the repair for more than 245 hold buffers, and the resizer stopped
the clock tree step at its buffer limit (RSZ-0060). At 35% utilisation the detailed router took
371 s of CPU time against 166 s at 45%, for the same slacks. The first constraints gave the
sampler's inputs 333 ps of input delay, less than the half period at which they really arrive,
so the edge count looked 149 ps inside its budget where it was in fact 165 ps outside it.

## Run time

With the offset calibration the flow takes 15.7 minutes of wall time with two threads and 15.5
CPU minutes, most of it in the detailed router (644 s of wall time, 611 s user). This run shared
the machine with a second flow run. Before the offset calibration it took 4.7 to 5.4 minutes and
6.3 to 7.3 CPU minutes, with 175 s in the detailed router. An OpenROAD session takes 6.7 s only
to read the twenty libraries (two corners, RVT and LVT).

The bench is started with `nice -n 10`, so beside other runs it only gets the CPU time that they
leave. A trial on two cores (taskset) beside 24 busy loops of the same niceness
(`build/flowcopy_clean/build/run/flow_load`, 00:29 to 00:45 UTC on 2026-12-23) gave it about 5%
of a core. In 16 minutes it finished synthesis and the floorplan steps, 54 s of their CPU time,
each step 12 to 15 times slower than alone and the first floorplan step 44 times, and it was
stopped there. At that rate the whole flow needs 90 minutes or more, so it does not fit the
bench's 60 minutes in that case. These trials were made before the offset calibration roughly
doubled the flow's CPU time, and they were not repeated. To fit, it would need less than about 4.5 CPU minutes and the
same priority as the runs beside it. Beside runs of normal priority, `nice -n 10` leaves it
almost no CPU time until they end.

## What the flow does not check

There is no LVS. The flow's `make lvs` fails as installed: its CDL step stops because the ASAP7
platform sets no `CDL_FILE` (`build/run/flow_base_lvs.log`), so the bench never runs it. There
is no sign-off DRC with the kit's KLayout deck either, only the detailed router's own check, and
no IR drop or electromigration check. The timing uses the flow's extraction and the stock NLDM
libraries, at the kit's SS and FF corners, and no corner of the project's own (the transistor
corners of the analog benches) reaches the logic.

## Planted fault

`tests/faults/flow_input_clock_period.patch` constrains clk_lg at the 4.8 GHz input clock
(208.3 ps) instead of an eighth of it. The flow still routes the block, without violations, and
both slack rows fail.

| tree | violations | slack at slow | slack at fast | CPU time | run |
|---|---|---|---|---|---|
| clean | 0 | 81.9 ps | 24.5 ps | 7.3 min | `build/flowcopy_clean/build/run/flow_clean` |
| patched | 0 | -1309.7 ps | -1003.4 ps | 10.6 min (572 s user, 64 s system) | `build/faultcopy_flow/build/run/flow_fault` |

The patched run is a copy of commit 421341d with the patch applied, and took 7.0 minutes. With the
offset calibration, a copy of commit a9c7fa2 with the patch applied
(`build/faultcopy_flow_cal/build/run/flow_fault`, 2026-12-23 05:36 UTC) routed with 0
violations, and both slack rows failed at −1328.9 ps (slow) and −1014.6 ps (fast), in 18.4
minutes and 26.4 CPU minutes (1315 s user, 267 s system), beside no other flow run.
