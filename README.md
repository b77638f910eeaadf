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

ph0..ph7 --> DRV --> four branches (60 ohm, 25 fF, five RC sections) --> tap: restoring inverters
ph8      --> DRV --> replica branch + three dummy branches, loaded like the taps
```

The design guide, doc/design.md, explains the loop, the stage, the pump and the calibration.
doc/logic.md is the user guide of the calibration logic and its registers, and doc/model.md
describes the loop model. doc/design_review.rst is the review table, and doc/notes/ keeps the
design failures with their causes and fixes.

## Results

Every figure below is from the `signoff run` of CI on a clean clone on 2026-12-21, run folders
under `build/signoff/jesspinedll/spec/BENCH/CORNER`. Schematic figures are ngspice on the ASAP7
kit's models with wire loads and ideal scaled passives. Model figures are the C++ loop model's
on block tables that the same bench measured at that corner. Nothing is drawn yet.

| row | limit | source | tt | ss | ff |
|---|---|---|---|---|---|
| range_high, -40 / 125 C | 4.8 GHz | schematic, line | 8.77 / 7.18 GHz | 6.74 / 5.38 GHz | 11.25 / 9.23 GHz |
| range_low, -40 / 125 C | 2.4 GHz | schematic, line | 1.35 / 1.15 GHz | 0.87 / 0.74 GHz | 2.14 / 1.84 GHz |
| band_overlap, -40 / 125 C | 10% | schematic, line | 38 / 31% | 34 / 26% | 44 / 36% |
| lock_typical, lock_corners | 1 | schematic, whole loop | 1 | 1 | running |
| static_phase_error | 4 ps | schematic, whole loop | 0.03 ps | 0.81 ps | running |
| power (tt only) | 20 mW | schematic, whole loop | 4.35 mW | 4.21 mW | running |
| logic_lock | 1 | schematic with the logic | 1 | 1 | running |
| model_agreement | 20% | model against schematic | 18.9% | 17.1% | running |
| cold_start | 1.5 us | model | 0.18 us | not locked in 10 us | not locked in 10 us |
| false_lock_rejected | 16 bands | model | 16 | 1 | 2 |
| lock_sweep | 0 points | model | 5 | 17 | 18 |
| loop_bw_min | 30 MHz | model | 0.00 MHz | 0.00 MHz | 0.00 MHz |
| loop_bw_max | 120 MHz | model | 68.4 MHz | 42.6 MHz | 109.3 MHz |
| loop_bw_ratio | 0.1 | model | 0.025 | 0.017 | 0.038 |
| logic_bench (tt only) | 0 failures | model around the Verilated logic | 3 of 36 cases fail | | |
| logic_reset (tt only) | 0 | Icarus | 0 | | |

The whole-loop run at ff was still running when this table was written: its transient
collapses at 0.135 ns at a sixtieth of the period and runs again at a hundred and twentieth, which
takes over 30 minutes. Its last finished run (`build/loop/ff_lock`, before the loop capacitor went
to 0.2 pF and en to the first clk_lg edge) gave locked 1, 0.17 ps, 5.23 mW, logic_lock 1 and
9.5%. The lock runs start about 20 ps from lock (-19.6 ps measured at tt, -22.5 ps at ss).

The model rows that miss stand on the pending list. They share one cause in the bench rather
than in the loop: the line table marks points where the line lost a pulse while it started as
points that pass no edge, and its four-point grid (0.20, 0.30, 0.40 and 0.50 V) reads a flat
slope at the slow end of the window, where the block runs of the line and pump give 31 to
106 MHz over corners (doc/notes/loop-gain-pump-reference.md). At tt the cold starts at 2.95 to
3.00 and 4.65 to 4.75 GHz also end in a band that cannot reach the period from the hold level,
which doc/notes/loop-tables.md records with the table's open faults.

The power row is the main supply of the locked loop with one branch at 4.8 GHz. The branches
that stand for the other three taps and the replica's dummies take their restoring inverters
and dummy loads from a supply of their own, which the row leaves out, while the drivers that
charge their wires stay on the main supply.

The line's matching comes from the fixed-seed line mismatch run (`make line-mismatch`, 20
seeds at 4.8 GHz, schematic): the stage sigma at the line's differential outputs is 0.43 ps at
tt (worst 1.18 ps), against 2.23 ps for the first loop's line. The ss run has not given a
figure yet. The taps add 1.36 ps sigma, so the spacing row still needs the four-tap mismatch
bench and work on the tap path. The rows for spacing, skew, ripple, random jitter and the
logic's flow have no bench yet and stand on the pending list, `signoff/pending`, with the
interpolator and the four planted faults.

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
