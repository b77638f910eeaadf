# jesspinedll

jesspinedll is the receive-clock IP of a four-lane forwarded-clock receiver on ASAP7, the
predictive 7 nm FinFET kit. A multiphase delay-locked loop takes the lanes' forwarded clock,
anywhere from 2.4 to 4.8 GHz, and makes eight phases 45 degrees apart. A repeater-free star
spine carries the phases to four lane taps. The loop's feedback is taken after the spine: the
phase detector compares ph0 at the far lane's own tap with ph8 after a branch identical to that
lane's, so the loop sets the spacing that the lanes see. The design is pre-layout, at 0.7 V
(5% either way) from -40 to 125 C.

## Block diagram

```
ckin --> RX --> S0 --ph0--> S1 ... S8 --ph8--> S9 (dummy load)     S: two capacitor-timed half stages
                 |  ^ vbn vbp (tuning), band[3:0] (bank)
                 |  |
                 | BIAS <-- vctrl <-- CP <-- PFD <-- ph0 at the far tap (its own lane branch)
                 |  ^ ^       |       ^ ^   ^     <-- ph8 after the replica branch
                 |  | band  Cloop     | |   en (taken on ph4)
                 |  hold              | band-scaled pump reference from BIAS
                 |
                 +--> DIV8 --> clk_lg --> SAMPLE (transistor flops) --> s0..s8, el, win_lo, win_hi
                                  |                                           |
                                  +--> dll_ctrl (clk_lg) <---------------------+
                                          ^  | hold, en, band
                                          |  v
                                   dll_regs (reg_clk) <--> register port, clk_lg monitor

ph0..ph7 --> DRV --+--> branch (60 ohm, 25 fF, five RC sections) --> tap 0 (far): ph0..ph7 --> PI 0 --> lane 0 clock
                   |                                                 (also PFD ref and SAMPLE)
                   +--> branch --> tap 1: ph0..ph7 --> PI 1 --> lane 1 clock     PI k: code from LANEk
                   +--> branch --> tap 2: ph0..ph7 --> PI 2 --> lane 2 clock
                   +--> branch --> tap 3: ph0..ph7 --> PI 3 --> lane 3 clock
ph8      --> DRV --+--> replica branch --> rep8 (PFD fb)
                   +--> three dummy branches, loaded like the taps
```

Every tap restores all eight phases with its branches' inverters. Every phase at every tap, and
the replica and its dummies, carries the same loads: the far tap's detector and sampler inputs
are real, and the other taps carry dummy copies of them. Each tap's interpolator (dll_pi) moves
its lane's clock in 64 steps a period, eight between adjacent phases.

The design guide, doc/design.md, explains the loop, the stage, the pump and the calibration.
doc/logic.md is the user guide of the calibration logic and its registers, and doc/model.md
describes the loop model. doc/design_review.rst is the review table, and doc/notes/ keeps the
design failures with their causes and fixes.

## Results

Every figure below is from the `signoff run` of CI on a clean clone on 2026-12-21 (`/tmp/ci5`,
started 07:47 UTC, commit c6256d0), run folders under `build/signoff/jesspinedll/spec/BENCH/CORNER`. Schematic figures are ngspice on
the ASAP7 kit's models with wire loads and ideal scaled passives. Model figures are the C++ loop
model's on block tables that the same bench measured at that corner. Nothing is drawn yet.

| row | limit | source | tt | ss | ff |
|---|---|---|---|---|---|
| range_high, -40 / 125 C | 4.8 GHz | schematic, line | 8.77 / 7.18 GHz | 6.74 / 5.38 GHz | 11.25 / 9.23 GHz |
| range_low, -40 / 125 C | 2.4 GHz | schematic, line | 1.35 / 1.15 GHz | 0.87 / 0.74 GHz | 2.14 / 1.84 GHz |
| band_overlap, -40 / 125 C | 10% | schematic, line | 38 / 31% | 34 / 26% | 44 / 37% |
| lock_typical, lock_corners | 1 | schematic, whole loop | 1 | 1 | 1 |
| static_phase_error | 4 ps | schematic, whole loop | 0.08 ps | 0.54 ps | 0.11 ps |
| power (tt only) | 20 mW | schematic, whole loop | 4.35 mW | 4.21 mW | 5.16 mW |
| logic_lock | 1 | schematic with the logic | 1 | 1 | 1 |
| model_agreement | 20% | model against schematic | 13.9% | 8.1% | 11.5% |
| cold_start | 1.5 us | model | 0.18 us | 0.18 us | 0.18 us |
| false_lock_rejected | 16 bands | model | 16 | 16 | 16 |
| lock_sweep | 0 points | model | 0 | 0 | 0 |
| loop_bw_min | 30 MHz | model | 51.1 MHz | 27.7 MHz | 91.3 MHz |
| loop_bw_max | 120 MHz | model | 65.5 MHz | 46.3 MHz | 104.4 MHz |
| loop_bw_ratio | 0.1 | model | 0.025 | 0.019 | 0.041 |
| logic_bench (tt only) | 0 failures | model around the Verilated logic | 0 of 36 cases | | |
| logic_reset (tt only) | 0 | Icarus | 0 | | |

loop_bw_min at ss is the one model row missed, and it stands on the pending list. Its lowest
point is band 3 at the window's fast end (2.53 GHz). The bandwidth holds within 1.3:1 to 1.7:1
at each corner, but it spreads 3.8:1 over corners, because the loop capacitor and the line's
capacitors scale with cscale and the pump reference with one over rscale (doc/design.md, review
R18). The three-point line table reads the fast end's bandwidth about 15% high
(doc/model.md), so the true figures at the fast end are lower than these.

The lock runs start about 20 ps from lock: -20.1 ps at tt and -20.6 ps at ss on the fast side,
and +20.6 ps at ff on the slow side, in the band of the model's cold start at 4.8 GHz (band 1
at tt, band 0 at ss, band 5 at ff). The whole loop runs at a sixtieth of the period at tt and
ss, and at a hundred and twentieth at ff, where a device evaluation turns NaN at a sixtieth
(doc/notes/loop-whole-run.md). Its analysis took 972 s at tt, 854 s at ss and 1637 s at ff.

The power row is the main supply of the locked loop with one branch at 4.8 GHz. The branches
that stand for the other three taps and the replica's dummies take their restoring inverters
and dummy loads from a supply of their own, which the row leaves out, while the drivers that
charge their wires stay on the main supply.

The line's matching comes from the fixed-seed line mismatch run (`make line-mismatch`, 20
seeds at 4.8 GHz, schematic, doc/notes/line-mismatch.md): the stage sigma at the line's
differential outputs is 0.43 ps at tt (worst 1.18 ps) and 0.49 ps at ss (worst 1.41 ps), against
2.23 ps for the first loop's line at tt. The taps add 1.36 ps sigma at tt and 2.27 ps at ss, so
the spacing row still needs the four-tap mismatch bench and work on the tap path. The rows for
spacing, skew, ripple, random jitter and the logic's flow have no bench yet and stand on the
pending list, `signoff/pending`, with the interpolator and the four planted faults.

CI took 44.2 minutes of wall time on 8 cores and 180 CPU minutes (user plus system), against
the 45 minutes and 200 CPU minutes that it must keep to. The margin is small, and
doc/notes/ci-run-time.md gives where the time goes.

## Logic and model

The calibration logic (`rtl/`) holds the line at its minimum delay after reset, runs a binary
band search with vctrl at the hold level, hands the line to the loop, and watches the sampler
for lock, loss of lock and harmonic lock, with retries and cal_fail. The controller runs on
clk_lg. The register block (CTRL, BAND, STATUS and LANE0 to LANE3) runs on the host's reg_clk,
and a monitor there reports a stopped clk_lg as cal_fail and clock_lost. The logic is checked
by a sequencing testbench (`tests/rtl/`), an Icarus reset test that fails on any unknown output
and catches a planted unreset flop (`tests/reset/`), Verilator lint and Yosys synthesis.

The loop model (`model/`) is an event-driven C++ simulator around the Verilated `dll_ctrl`.
Input edges, the line delay from a table of band and vctrl, the detector's pulses, the pump
charge from a table of currents against vctrl, the loop capacitor, the divider and the sampler
with its window are each a few equations. It reads only tables that the block benches made at
the same corner in the same run, and refuses any other. The self-checking logic bench
(`tests/logic/`) closes the logic's loops around the model on tables that it measures at tt in
its own run.

## Using it

You need the ASAP7 kit under `PDK_ROOT`, ngspice 45 with OSDI, g++, make, Verilator and Icarus
Verilog, Yosys, and the sign-off tool `signoff`, which the project does not contain but needs:
`signoff run` judges every row of the specification against the locked limits in
`signoff/jesspinedll.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list,
`signoff/pending`.

Run the main job, the typical lock bench, which measures the block tables, runs the model and
closes the whole transistor loop at 4.8 GHz with the logic in it, and prints the model's and the
transistor loop's figures:

    make lock

Run the tests, which build the measurement tool and the model, run their unit tests and the
logic's checks, run `signoff run` on `signoff/jesspinedll.toml` and print the pending list:

    make test

Every bench runs through `signoff sim`, so the corners come from the locked file alone:
`make lock CORNER=ss`, `make line CORNER=ff TEMP=125`, `make model-bench CORNER=tt`,
`make logic`, `make line-mismatch` (20 seeds at tt and ss) and the design benches `make pfd_cp`
and `make div_sample`. Runs go to `build/run/`.
