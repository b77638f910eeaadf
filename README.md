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
                 | BIAS <-- vctrl <-- CP <-- PFD <-- TRIM <-- ph0 at the far tap (its own lane branch)
                 |  ^ ^     |  |      ^ ^   ^   <-- TRIM <-- ph8 after the replica branch
                 |  | band Cloop RAIL | |   en      ARB compares the two TRIM inputs' copies
                 |  hold            | band-scaled pump reference from BIAS
                 |
                 +--> DIV8 --> clk_lg --> SAMPLE (transistor flops) --> s0..s8, el, win_lo, win_hi
                                  |        ARB --> early, RAIL --> rail_lo, near_lo, near_hi, rail_hi
                                  |                                           |
                                  +--> dll_ctrl (clk_lg) <---------------------+
                                          ^  | hold, en, band, trim_ref, trim_fb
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

Every figure below is from the clean-clone CI run of commit 2831b35 on 2026-12-23 (run c6f,
started 01:06 UTC), run folders `build/signoff/jesspinedll/spec/BENCH/CORNER` of that clone,
unless the row names another run. Schematic figures are ngspice on the ASAP7 kit's models with
wire loads and ideal scaled passives. Model figures are the C++ loop model's on block tables that
the same bench measured at that corner (the lock bench: the bands that its cold start visits).
The random jitter is an estimate. Nothing analog is drawn yet, and the logic's figures are from
its routed layout. The run ended in SIGNOFF OPEN: every row that it missed stands on the pending
list, and all four planted faults were caught.

| row | limit | source | tt | ss | ff |
|---|---|---|---|---|---|
| range_high, -40 / 125 C | 4.8 GHz | schematic, line | 8.66 / 7.11 GHz | 6.68 / 5.35 GHz | 11.13 / 9.13 GHz |
| range_low, -40 / 125 C | 2.4 GHz | schematic, line | 1.35 / 1.15 GHz | 0.87 / 0.74 GHz | 2.14 / 1.83 GHz |
| band_overlap, -40 / 125 C | 10% | schematic, line | 37 / 31% | 34 / 24% | 43 / 37% |
| lock_typical, lock_corners | 1 | schematic, whole loop (ff: stand-in runs) | 1 | 1 | 1 |
| static_phase_error | 4 ps | schematic, whole loop (ff: reference run from lock) | 0.20 ps | 0.46 ps | 0.31 ps |
| ripple_jitter, -40 / 125 C | 6 ps pp | schematic, ripple | 4.20 / 3.43 ps | 4.83 / 3.95 ps | 3.43 / 3.14 ps |
| random_jitter | 4 ps rms | estimate, noise | 0.685 ps | 0.530 ps | 0.770 ps |
| power (tt only) | 20 mW | schematic, whole loop | 4.46 mW | | |
| logic_lock | 1 | schematic with the logic (ff: model's settling run) | 1 | 1 | 1 |
| model_agreement | 20% | model against schematic (ff: 16-cycle reference run) | 5.6% | 4.7% | 9.4% |
| cold_start | 1.5 us | model | 0.18 us | 0.18 us | 0.18 us |
| false_lock_rejected | 16 bands | model | 16 | 16 | 16 |
| lock_sweep | 0 points | model | 0 | 0 | 0 |
| loop_bw_min | 30 MHz | model | 51.2 MHz | 27.8 MHz (missed) | 88.4 MHz |
| loop_bw_max | 120 MHz | model | 65.1 MHz | 46.3 MHz | 103.0 MHz |
| loop_bw_ratio | 0.1 | model | 0.025 | 0.019 | 0.041 |
| skew | 2 ps | schematic, star | 0.0066 ps | 0.0094 ps | 0.0049 ps |
| skew_double_wire (stretch) | 2 ps | schematic, star, wscale 2 | 0.0054 ps | 0.0074 ps (lock outside the window) | 0.0043 ps |
| spacing_error | 3 ps | schematic, mismatch, seed 1 | 9.89 ps (missed) | 6.61 ps (missed) | 4.71 ps (missed) |
| pi_monotonic (project) | 1 | schematic, star | 1 | 1 | 1 |
| pi_dnl (project) | 0.5 steps | schematic, star | 0.49 steps | 0.25 steps | 0.36 steps |
| logic_bench (tt only) | 0 failures | model around the Verilated logic | 0 of 41 cases | | |
| logic_reset (tt only) | 0 | Icarus | 0 | | |
| flow_violations (once) | 0 | routed logic, flow | 0 | | |
| flow_slack_slow, flow_slack_fast (once) | 0 ps | routed logic, flow | 81.9 / 24.5 ps | | |

The whole loop ran its 200 cycles at tt and ss at a sixtieth of the period. At ff the lock bench
runs the specification's two stand-in runs (the model's settling run with the Verilated logic,
and 16 input cycles on transistors from the lock point and from the displaced start), because
the whole loop needs a hundred and twentieth of the period there (doc/notes/loop-whole-run.md).

The ripple row runs at both temperature ends of every corner, each case in one held run with
vctrl at the lock point: a clean stretch, then one 100 MHz ripple period measured. Every case
is met, and ss at -40 C is the worst, with 4.83 ps. That leaves less than the 25% margin that
the project asks for, and the next slower band reads 5.33 ps there (5.55 and 5.70 ps at tt),
so the line's supply sensitivity must fall. The margin item stands on the pending list
(doc/notes/ripple-jitter.md).

The random jitter is an estimate, from each device's `.noise` at bias points along a locked
cycle and the sensitivities of 42 charge kicks in one transient. vctrl sets 97 to 99.5% of it,
because the pump's noise on the loop capacitor is taken with no credit for the loop, which
removes it below the loop's bandwidth. The line's stages give 0.05 ps rms at tt
(doc/notes/noise-estimate.md, and the plot doc/phase-noise.png).

The four-tap star is symmetric: the lane clocks' skew stays under 0.01 ps at every corner, also
with doubled wire loads. The interpolator is monotonic at every corner with its codes settled,
and its DNL is within half a step, with 0.01 steps of margin at tt. At the corner crossings it
stays monotonic, but its DNL reaches 0.67 steps at ss and -40 C (doc/notes/corner-crossings.md).

The spacing row is missed. With one seed, the worst spacing error is 9.89 ps at tt, 6.61 ps at ss
and 4.71 ps at ff. Two causes stand behind it. The pump's up and down currents, matched through
a replica, carry their own offsets and move the lock point by several ps (review R24). A servo
on the pump's own idle path brought the star deck's spacing error to 1.86 ps at tt, but the
whole loop did not lock with it, so the design keeps the replica (doc/notes/pump-mismatch.md,
seven attempts). The tap path adds 0.82 ps sigma at tt and 1.24 ps at ss against the 0.4 ps
that the budget leaves it (doc/notes/tap-path-matching.md).

With every wire load doubled, range_high at ss and 125 C falls from 5.35 to 4.31 GHz, under the
specification's 4.8 GHz, because the off bank capacitors reach their plates' wire loads. The
window flops' table fails at ss, so the model and lock benches give no figure there, and
model_agreement at ff reads 32% (doc/wire-loads.md).

Every run of signoff plants four faults, each a patch applied to a copy of the tree, and each
was caught in the run above: the period edge count over s8 in the logic (logic_bench, 2
failures), the loop capacitor entered at a tenth (loop_bw_max 651, 462 and 1030 MHz), the
interpolator's late weight-4 leg at half width (pi_dnl 1.43, 0.94 and 1.18 steps) and the
logic's clock constrained at the input clock (flow_slack_slow -1309.7 ps). doc/notes/faults.md
gives each with its clean and patched runs.

The rows still missed and the margin items stand on the pending list, `signoff/pending`, each
with its figure or reason.

CI took 32.3 minutes of wall time on 8 cores and 227.5 CPU minutes (13542 s user, 110 s system)
in the clean-clone run c8g of commit e4e34f2 on 2026-12-23, with the same figures as above:
23.5 minutes for the rows and 8.0 minutes for the faults, which signoff runs after the rows. The
wall time is inside the 45 minutes. On 2 cores (`taskset -c 0,1`, run c2f of commit 2831b35)
the rows took 112.0 minutes with every bench inside its minutes, and the faults would take the
run to about 140, over CI's 120, so the 2-core time stands on the pending list
(doc/notes/ci-run-time.md).

## Layout of the logic

The calibration logic (dll_logic) runs through the kit's stock OpenROAD flow at clk_lg's
600 MHz, with the slow and fast corners repaired and a 5% derate, to a routed layout. It has
1445 cells (122 tap and 153 tie cells among them, fillers aside) and 158.2 um2 of cell area in
a 274.8 um2 core, 57.6% used, with no routing, DRC or antenna violation. The worst slack is
81.9 ps at the slow corner and 24.5 ps at the fast corner, both hold. The flow's `make lvs`
fails as installed on this machine (the platform sets no CDL file), so the layout has no LVS
check (doc/notes/logic-flow.md).

![Routed calibration logic](doc/logic-layout.png)

## Logic and model

The calibration logic (`rtl/`) holds the line at its minimum delay after reset, runs a binary
band search with vctrl at the hold level, hands the line to the loop, cancels the detector's
offset, and watches the sampler and the rail check for lock, loss of lock, harmonic lock and a
railed vctrl, with retries and cal_fail. A fixed count of reads after the loop takes over, the
offset calibration searches the trims' code on the arbiter's decisions until adjacent codes
disagree, and then tracks it. Lock is judged only after that search, and needs vctrl inside the
rail thresholds. A rail before or after lock steps the band toward its side, and a lock point
near an end of the window steps it toward the centre once. The controller runs on clk_lg. The
register block (CTRL, BAND, STATUS, LANE0 to LANE3 and OFFSET, whose code the calibration finds
or a test forces) runs on the host's reg_clk, and a monitor there reports a stopped clk_lg as
cal_fail and clock_lost. The logic is checked
by a sequencing testbench (`tests/rtl/`), an Icarus reset test that fails on any unknown output
and catches a planted unreset flop (`tests/reset/`), Verilator lint and Yosys synthesis.

The loop model (`model/`) is an event-driven C++ simulator around the Verilated `dll_ctrl`.
Input edges, the line delay from a table of band and vctrl, the detector's pulses, the pump
charge from a table of currents against vctrl, the loop capacitor, the divider and the sampler
with its window are each a few equations. It reads only tables that the block benches made at
the same corner in the same run, and refuses any other. The self-checking logic bench
(`tests/logic/`) closes the logic's loops around the model on block tables measured at tt and
committed in `tests/cases/logic`, since it checks sequencing and not a corner. `make
logic-tables` measures them again after a change to a block.

## Using it

You need the ASAP7 kit under `PDK_ROOT`, ngspice 45 with OSDI, g++, make, Verilator and Icarus
Verilog, Yosys, and the sign-off tool `signoff`, which the project does not contain but needs:
`signoff run` judges every row of the specification against the locked limits in
`signoff/jesspinedll.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list,
`signoff/pending`.

Run the main job, the typical lock bench, which measures the short block tables and the line
bands that the model's cold start at 4.8 GHz visits, closes the whole transistor loop at 4.8 GHz
in the band where that cold start ends, with the logic in it, and prints the transistor loop's
figures and its agreement with the model:

    make lock

Run the tests, which build the measurement tool and the model, run their unit tests and the
logic's checks, run `signoff run` on `signoff/jesspinedll.toml` and print the pending list:

    make test

`make test` starts every bench run at once (`signoff run -j 24`) on any machine, and
`RUNS_AT_ONCE=N` sets another count. The loop benches run three simulations at once on eight
cores or more, two on four or more, else one. The lock benches, whose whole loops are the longest
chain, and the flow run at normal priority, the model benches below them, and every other bench
below those, so the longest work finishes first. The faults run after the rows.

Every bench runs through `signoff sim`, so the corners come from the locked file alone:
`make lock CORNER=ss`, `make line CORNER=ff TEMP=125`, `make model-bench CORNER=tt`,
`make logic`, `make logic-tables`, `make line-mismatch` (20 seeds at tt and ss), `make star CORNER=ss`,
`make mismatch-short CORNER=tt`, `make mismatch` (20 seeds at every corner), `make ripple
CORNER=ss TEMP=-40`, `make ripple-bands` (the searched and the next band at both temperature
ends of every corner), `make noise CORNER=ff`, `make flow`, and the design benches `make pi`,
`make pfd_cp`, `make div_sample`, `make trim` (every trim code at 4.8 and 2.4 GHz), `make arb`
(the arbiter's offset over 20 seeds) and `make rail` (the rail thresholds over 20 seeds). Runs go to `build/run/`. `make wires`
runs every analog bench with doubled wire loads and writes doc/wire-loads.md, and `make
crossings` runs each block's shortest bench at the crossings of the specification's ranges.
