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
| repair margins | setup 100 ps, hold 25 ps | |
| floorplan | core utilisation 45%, aspect 1, margin 2 um, placement density 0.6 | |
| threads | 2 (`NUM_CORES`) | |

The sampler's outputs (sample, early_late, win_lo, win_hi) get an input delay of half a clk_lg
period, 833.3 ps, because `dll_sample`'s latches pass each decision just after the falling edge
of clk_lg (Calibration logic, section Reading the sampler). Their edge count reaches `hold_q` through
about 1 ns of RVT logic at the slow corner, which leaves about 165 ps of negative slack, so the
repair is allowed LVT cells. It used 204 of them. The outputs to the line (hold, en, band) have
333 ps of output delay, and the register port 1000 ps each way of reg_clk.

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

Unannotated drivers after the SPEF is read are the two unused write_data inputs, the unused sum
outputs of some half adders, and the dummy loads of the clock tree. None of them drives a load.

## Results

| figure | value |
|---|---|
| violations (routing DRC, antenna) | 0 (0, 0) |
| slack at slow | 81.9 ps (hold; setup 117.8 ps) |
| slack at fast | 24.5 ps (hold; setup 438.0 ps) |
| cell area | 158.2 um2, fillers aside |
| core and die | 274.8 um2 and 431.3 um2 |
| cells | 1445, of which 122 tap cells and 153 tie cells, fillers aside (1453) |
| utilisation | 57.6% |
| hold buffers | 194, added at the clock tree step |
| wall and CPU time | 5.4 min, 7.3 CPU min (413 s user, 21 s system), on two cores (taskset) of the shared machine |
| run | `build/flowcopy_clean/build/run/flow_clean`, a clean copy of commit 4a06f13, 2026-12-23 00:23 UTC |

The figures are the flow's own, from the routed layout with its extracted parasitics. The same
tree in the working folder (`build/run/flow_lvt`, not pinned to two cores) gave the same
figures in 4.7 minutes and 6.3 CPU minutes. The picture `doc/logic-layout.png` shows the metal
layers M1 to M7 of the clean copy's run and is made by
`$PYTHON_EXE flow/layout_png.py build/flowcopy_clean/build/run/flow_clean/spec/flow/tt`.

## Attempts

| run | change | slow | fast |
|---|---|---|---|
| `build/run/flow_base` | sampler inputs at 333 ps, hold margin 10 ps | 52.6 ps | 9.5 ps |
| `build/run/flow_u35` | hold margin 50 ps, utilisation 35% | flow stopped | |
| `build/run/flow_h25` | hold margin 25 ps, utilisation 35% | 85.3 ps | 24.2 ps |
| `build/run/flow_u45h25` | hold margin 25 ps, utilisation 45% | 83.9 ps | 23.6 ps |
| `build/run/flow_in833` | sampler inputs at half a period, RVT only | -164.6 ps | 24.3 ps |
| `build/run/flow_lvt` | LVT offered to the repair | 81.9 ps | 24.5 ps |

A hold margin of 50 ps asked the repair for more than 245 hold buffers, and the resizer stopped
the clock tree step at its buffer limit (RSZ-0060). At 35% utilisation the detailed router took
371 s of CPU time against 166 s at 45%, for the same slacks. The first constraints gave the
sampler's inputs 333 ps of input delay, less than the half period at which they really arrive,
so the edge count looked 149 ps inside its budget where it was in fact 165 ps outside it.

## Run time

The flow takes 4.7 to 5.4 minutes of wall time with two threads and 6.3 to 7.3 CPU minutes, most
of it in the detailed router (175 s) and the global router with its repair (49 s). Each of the
other fourteen steps costs 6 to 16 s, and an OpenROAD session takes 6.7 s of it only to read the
twenty libraries (two corners, RVT and LVT).

The bench is started with `nice -n 10`, so beside other runs it only gets the CPU time that they
leave. A trial on two cores (taskset) beside 24 busy loops of the same niceness
(`build/flowcopy_clean/build/run/flow_load`, 00:29 to 00:45 UTC on 2026-12-23) gave it about 5%
of a core. In 16 minutes it finished synthesis and the floorplan steps, 54 s of their CPU time,
each step 12 to 15 times slower than alone and the first floorplan step 44 times, and it was
stopped there. At that rate the whole flow needs 90 minutes or more, so it does not fit the
bench's 60 minutes in that case. To fit, it would need less than about 4.5 CPU minutes and the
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

The patched run is a copy of commit 421341d with the patch applied, and took 7.0 minutes.
