# Whole loop on transistors: time step and solver

`bash bench/loop.sh lock` closes the whole transistor loop (`bench/loop.sp`: dll_core with every
block as transistors, and the Verilated dll_ctrl in it through d_cosim) at 4.8 GHz. The logic
starts with band_override high and band_forced set to the band of the model's cold start at
4.8 GHz, so hold is released and en is raised from time zero. vctrl starts from an `.ic` about
20 ps away from lock, on the fast side where the band reaches it in `line.tab`, else on the slow
side.

## Logic in the deck

The logic library is built in the run folder with `ngspice vlnggen` from
`rtl/dll_ctrl_cosim.sv` and `rtl/dll_ctrl.sv`. The bridges and the logic get 1 ps delays, since
their 1 ns defaults would hold the loop open for several input cycles. An adc_bridge adds up to
one time step of jitter to the logic's inputs, which is 4.2 ps at most here and well inside the
half period of clk_lg. The logic's outputs drive the core through 1 kohm.

## Time step, method and solver

Three 5 ns runs of the whole loop at tt, from the same start in band 2, were compared on the
error of every cycle (scratch runs under `build/loop/scratch/step_A` to `step_C`). Times are the
whole ngspice run on one thread, with the operating point.

| run | method | largest step | solver | time for 5 ns | largest gap to the 1 ps run |
|---|---|---|---|---|---|
| A | trap | 1 ps | KLU | 316 s | reference |
| B | trap | 4.17 ps (period / 50) | KLU | 120 s | 1.6 ps |
| C | gear | 4.17 ps | KLU | 193 s | 2.5 ps |

B is the fastest setting that keeps the error within 2 ps of the 1 ps run. The gap to the 1 ps run is largest in the first cycles (1.6 ps on a start error
of 26 ps) and falls under 0.9 ps after ten cycles, because the loop takes the small delay error of
the longer step out. Gear takes twice as many time points as trap at the same limit. With SPARSE,
the operating point of the whole loop failed after gmin and source stepping (the first 2 ns test
run, also at tt), while KLU found it with dynamic gmin stepping, so the deck sets KLU.

At B's rate, the 200 input cycles of the bench (41.7 ns) would take about 15 minutes a corner at
tt.

## Collapsed time steps

Two tt runs at a fiftieth of the period stopped with "Timestep too small" at 4.3 and 4.5 ns, about
140 ps after a rising edge of clk_lg, while the detector's pulses of that cycle were ending (the
second run named the restoring inverter of the ph0 branch). The same start ran past that point
with 1 ns, 10 ps or 1 ps delays in the bridges alike, so the bridges are not the cause. It also
ran past it with a sixtieth of the period, and with trap damped to xmu = 0.45. The bench
therefore runs at a sixtieth of the period (3.47 ps), and ff at a hundred and twentieth (see the
next section). A run that collapses stops with the simulator's message, since that message voids
the run and a second attempt would only cost time.
The logic's lock bit needs 16 reads of clk_lg (27 ns) after the error enters the window, and the
error fell from 25 to 17 ps in 15 cycles in these runs (a time constant of about 40 cycles), so
fewer cycles would end the run before the logic can assert lock.

## Collapse at ff

At ff (-40 C, 0.735 V) the run at a sixtieth of the period stops within the first 0.2 ns with
"Timestep too small". The evidence points to a device evaluation that turns NaN at an accepted
time point, not to the bench. With `set ngdebug`, KLU reports the matrix singular in each of the
14 retries at that point, from the full step down to the smallest step the simulator allows, so
no shorter step recovers. SPARSE, started from the KLU run's operating point through `.nodeset`,
stops at the same time and reports the node ckin_p as NaN. The node that KLU names changes from
run to run and is mostly the inner node of a transistor wired as a capacitor, but the collapse
stays at the same time when the drain of every such transistor is offset by 1 uV.

Each of the following left the collapse within the first 0.6 ns at a sixtieth (hand runs of the
failing deck of 0.5 to 1 ns, under `build/wholeloop/hand`, `hand_b0` and `hand_b15`): the reset
released at 200 ps, no `.ic` on vctrl, fixed band bits in place of the logic, band 0 or band 15,
the clock 1 ps later, -39 C or -41 C, gear, abstol, vntol, gmin, pivrel, pivtol and itl4, shunts
of 0.1 to 1 Gohm, 10 aF on every circuit node, and a pad capacitance of zero or ten times its
value. Without the shunt resistors the operating point fails. With the core cut down to the input
buffer, line, bias and one phase driver with its branch, the run still stops at the first edge
that reaches the tap, while without the drivers and branches it runs (`build/wholeloop/bis`). A
driver with four loaded branches on its own, driven through 200 ohm, ran 48 edges without a
collapse. tt and ss at -40 C, on their own tables, ran their first nanosecond at a sixtieth.

Shorter steps only postpone the collapse:

| time step at ff | collapse | run folder under build/wholeloop |
|---|---|---|
| period / 60 (3.47 ps) | 0.11 to 0.14 ns | hand/v_*, ff_rerun_rule |
| period / 60, chgtol 3e-15 | 2.13 ns | hand/v_chg3e15_4 |
| period / 72 (2.89 ps) | 4.93 ns | hand/full_d72 |
| period / 90 (2.31 ps) | 7.01 ns | hand/full_d90 |
| period / 100 (2.08 ps) | none in 200 cycles | hand/full_n100 |
| period / 120 (1.74 ps) | none in 200 cycles | ff_rerun_rule, ff |

A reltol of 1e-4 also ran the first 0.5 ns, with 3.4 times the time points. The bench runs ff at
a hundred and twentieth from the start. The hand run at a hundredth (smooth clock source, loop
deck only) took 20946 time points and 95067 iterations against 24661 and 106538 at a hundred and
twentieth, but a ninetieth collapsed at 7 ns, so that margin was not taken. At tt a fiftieth with
the smooth source collapsed at 0.78 ns (`hand_tt/full_n50`), so a sixtieth stays the step there. The ff run at a sixtieth stays unmet after these
attempts, and a fix needs the source of the NaN found in the device model or the simulator.

## Clock source

The deck drives the clock from a smooth periodic source (tanh edges with the 10 to 90% time of the
20 ps ramps, crossing vdd/2 at the same times) instead of a pulse source. Every corner of a pulse
is a breakpoint, after which the simulator restarts the step at a tenth of its length, so the four
corners a period added about a sixth of the time points. The vdd/2 crossings at the pad moved by
0.04 ps or less. Because the step grid no longer repeats exactly every cycle, the phase error over
the last 20 cycles at tt scatters by 0.24 ps peak to peak where it was 0.04 ps.

## Runs

All runs are schematic (whole transistor loop) at 4.8 GHz with 200 input cycles, except
step_err_pct, which compares the model with the schematic. The tables came from the same run's
`tables` step. The first row is a whole `signoff sim` of the lock bench as committed, on blocks
that other work had changed since the other rows. The second tt row was rerun by hand on its own tables after the enable latch preset was
added, and the ss row ran before it (see the start-kick note).

| corner | run folder under build/loop | band | preset vctrl | first traced error | locked | phase_err_ps | power_mw | logic_lock | step_err_pct | whole-loop time |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, whole bench | tt_final/spec/lock/tt/lock | 1 | 0.355 V (fast side) | -25.2 ps at 0.95 ns | 1 | 1.73 | 4.35 | 1 | 6.0 | 1248 s at a sixtieth |
| tt | tt_lock2/spec/lock/tt/lock | 1 | 0.320 V (fast side) | -26.7 ps at 0.95 ns | 1 | 0.018 | 4.21 | 1 | 3.2 | 1207 s at a sixtieth |
| ss | ss_lock/spec/lock/ss/lock | 0 | 0.311 V (slow side) | -2.9 ps at 1.40 ns | 1 | 0.49 | 4.18 | 1 | not measured | 1077 s at a sixtieth |
| ff | ff_lock/spec/lock/ff/lock | 5 | 0.306 V (slow side) | +14.1 ps at 0.94 ns | 1 | 0.17 | 5.23 | 1 | 9.5 | 1918 s at a hundred and twentieth |

At tt the logic asserted lock at 39.4 ns, 2.4 ns before the end of the run, after the error had
entered the window at 9.1 ns. At ss and ff it asserted lock at 39.4 ns as well. The ff row was
also rerun by hand on its own tables with the latch preset.

The ff run does not fit the 25 minutes a corner that the whole-loop run is allowed. Its transient
collapsed at 0.135 ns at a sixtieth of the period, twice, and the rerun at a hundred and twentieth
took 32 minutes. The bench now runs the specification's two stand-in runs at ff in its place
(see the last section). The first tt run at a fiftieth of the period collapsed its step and reran
at a hundredth, which took 1696 s.

## Runs of the second loop

These are whole `signoff sim` runs of the lock bench with the smooth clock source, one a corner,
each on its own tables. The figures are from the schematic, except step_err_pct, which compares
the model with the schematic. tt, ss and the ff run with the rerun rule ran at the same time with
LOOP_JOBS=1, under the script that still ran a collapsed transient again (tt and ss did not need
it, and their step and deck are the ones the bench uses now). The last ff run is the bench as it
stands, alone with LOOP_JOBS=3. Other simulations shared the machine (a load of 4 to 12 on the 8
cores), so the seconds are longer than the time points and iterations suggest.
Bench CPU is the user and system time of the whole `signoff sim`, tables and model included.

| corner | run folder under build/wholeloop | time step | locked | phase_err_ps | power_mw | logic_lock | step_err_pct | whole-loop analysis | time points | iterations | bench CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | period / 60 | 1 | 0.096 | 4.35 | 1 | 18.0 | 1300 s | 13002 | 63455 | 2525 s |
| ss | ss | period / 60 | 1 | 0.548 | 4.21 | 1 | 17.5 | 1102 s | 12337 | 52802 | 2851 s |
| ff, rerun rule | ff_rerun_rule | period / 60, then / 120 | 1 | 0.112 | 5.16 | 1 | 8.1 | 14 s, then 2223 s | 24661 | 106538 | 3467 s |
| ff | ff | period / 120 | 1 | 0.112 | 5.16 | 1 | 8.1 | 1769 s | 24661 | 106538 | 3213 s |

The earlier whole runs of the pulse deck on the same commit took 15625 time points and 71759
iterations (1233 s) at tt, and 14766 and 59808 (1015 s) at ss, so the smooth source saves about
17% of the time points and 12% of the iterations. The ff run with the rerun rule gave figures, but
signoff voided it because the first attempt's collapse was printed, so the bench now stops at a
collapse instead of running again.

## Stand-in runs at ff

At ff the whole loop needs a time step of a hundred and twentieth of the period, and its 200
cycles took 1637 s of analysis in the last CI run, over the 25 minutes a corner that a whole-loop
run is allowed. The lock bench therefore runs the specification's two stand-in runs at ff, while
tt and ss keep the whole loop.

| run | what it is | figures |
|---|---|---|
| settling run | the model's `step` mode on the tables that the same bench measured at ff, with the Verilated `dll_ctrl` and the band forced as on transistors, 600 cycles from the whole loop's displaced start | logic_lock, and its lock to one period for locked |
| reference run from lock | the whole-loop deck at a hundred and twentieth of the period for 16 input cycles, vctrl preset at the lock point of `line.tab` | phase_err_ps (magnitude of the mean error over the traced cycles), power_mw (last ten cycles), count and window for locked |
| reference run from the displaced start | the same deck and length, vctrl preset as the whole loop would start | step_err_pct against the model from the same vctrl, count and sign for locked |

Each reference run is traced after its three opening edges. The bench fails a reference run that
traces fewer than ten cycles. A run shows the right count when every ph8 edge lies within a
quarter of a period of the next ph0 edge, since a line two periods long would put it a whole
period away. The run from the displaced start shows the right sign when its first error is 5 ps
or more, the mean error magnitude over its last three cycles is below that over its first three,
and vctrl has moved the way that shrinks the error (up for a late ph8, down for an early one).
locked is 1 when the settling run ends with the logic's lock bit set and the error inside the
window, both reference runs show the right count, every error of the run from lock lies inside
the window (window_lo_ps to window_hi_ps of the tables), and the run from the displaced start shows
the right sign.

### Results

The bench was run once with `signoff sim signoff/jesspinedll.toml lock --corner ff --out
build/ff/lock_ff` (run folder `build/ff/lock_ff/spec/lock/ff`), alone with two simulations at a
time on a shared machine. The model started in band 5 from 0.3034 V (slow side) with the lock
point of `line.tab` at 0.3978 V.

| figure | stand-in value | from | last whole-loop value at ff (CI) |
|---|---|---|---|
| locked | 1 | settling run (model) and both reference runs (schematic) | 1 |
| phase_err_ps | 0.44 | reference run from lock (schematic) | 0.11 |
| power_mw | 5.16 | reference run from lock (schematic) | 5.16 |
| logic_lock | 1 | settling run (model) | 1 |
| step_err_pct | 11.5 | reference run from the displaced start (schematic) against the model | 11.5 |

The settling run went from 20.3 ps to -0.72 ps, ended at 0.4029 V and set the lock bit at
38.5 ns without losing it. The run from lock traced 13 cycles from -0.65 ps to -0.27 ps (mean
-0.44 ps, drift 0.29 ps between its halves, 0.55 ps peak to peak), so phase_err_ps is read while
the loop still moves from the table's lock point toward its own, and it reads higher than the
whole loop's 0.11 ps after 200 cycles. The run from the displaced start traced 13 cycles from
20.6 ps to 3.3 ps while vctrl rose from 0.3034 V to 0.3807 V. Its comparison with the model
matches the whole loop's because its worst gap falls in cycle 3, well inside both runs.

| part | wall | analysis | time points | iterations |
|---|---|---|---|---|
| whole bench (tables, model and stand-in runs) | 409 s | | | |
| reference run from lock | 123 s | 115 s | 2042 | 8681 |
| reference run from the displaced start | 138 s | 129 s | 2051 | 8843 |

The bench took 698 s of user and 4 s of system time, against 3213 s for the last whole-loop
bench at ff in the table above. The two reference runs ran side by side on two cores.

The lock bench at tt on the same script (`build/ff/lock_tt`) still ran the whole loop and gave
the figures of the last CI run at tt: locked 1, phase_err_ps 0.080, power_mw 4.35, logic_lock 1
and step_err_pct 13.9, with 1121 s of analysis and a bench of 1591 s wall and 1947 s of CPU.

### A sixtieth of the period

The reference deck from lock (the same include, tables from `build/ff/dev_model`, another run at
ff with the same blocks) was run once outside the bench at a sixtieth of the period (3.47 ps) in
`build/ff/sixtieth`. Its transient stopped with a collapsed step at 0.132 ns, in the restoring
inverter of a branch, as the whole loop did at 0.11 to 0.14 ns. A short run does not get past the
NaN, so the reference runs stay at a hundred and twentieth.


## Collapse at tt with the interpolators' input stages

After the tap path's rework and the interpolators' input stages (`dll_pi_load`) on every tap
phase, a 3 ns run of the whole-loop deck at tt and a sixtieth of the period collapsed its step at
1.18 ns on a NaN of the same kind (scratch folder `build/optest/lock_tt`, schematic). The same
deck ran 1.5 ns without a collapse with the old driver, branch and monitor load, and with the new
cells but without the input stages (`lock_tt_x`, `lock_tt_y`), and ss ran its 3 ns (`lock_ss`).
These short runs do not show which part sets it, since the collapse moves with any change. The
lock bench therefore hands a whole loop whose step collapses at tt or ss over to the stand-in
runs of ff, and its log names the collapse and the runs behind each figure. A whole loop that
runs to its end keeps its figures.

## The loop with its offset calibration

The whole loop carries the two offset trims, the arbiter and the rail check, and the Verilated
controller in it has the new ports (34 inputs, 23 outputs). The model's cold start gives the
band and the offset code, and both are forced at the start: the band for the whole run, the code
until twenty input cycles, after which the logic tracks from it. A tracking window takes 42
reads, longer than the 200-cycle run, so the code cannot move within it. ngspice's stock
Verilator shim shifts an int and scrambled the wider input vector, so the library is built by
bench/cosim_build.sh with a copy of the shim widened to 64 bits.

In the clean-clone run c8h of commit b66cbf7 on 2026-12-23 (schematic, 8 cores), tt and ss ran
their 200 cycles at a sixtieth of the period and locked:

| corner | band, code | locked | phase_err_ps | power_mw | step_err_pct | analysis |
|---|---|---|---|---|---|---|
| tt | 2, 2 | 1 | 0.247 | 4.89 | 5.87 | 766 s |
| ss | 0, 0 | 1 | 0.231 | 4.49 | 2.28 | 651 s |

At tt the cold start now ends in band 2 with the lock point at 0.424 V: band 1's lock point at
0.30 V lies under near_lo (0.322 V), so the search steps once toward the centre, and the new
lock point lies beyond near_hi, where the loop stays.

At ff the reference runs failed: the whole-loop deck's operating point did not converge from the
table's lock point of 0.289 V. Without dll_rail it converged, and starting the four comparators'
output stages (flag, its inverse and the gain stage's output) on the side that vctrl's start
gives made it converge in 7.8 s. The decks of the lock, star, mismatch and ripple benches now
start them so; the star and mismatch decks start the comparator nearest vctrl on its other side
when a first attempt fails, since a comparator's own offset can put it either way there.

## Model agreement after the search's band step

In the CI run of fc9257a the ff cold start locked in band 4 at 0.289 V and step_err_pct read
24.6%. Most of it was the model's start: its logic was enabled two input cycles before the
transistor divider gave its first clk_lg edge. The rest was the pump's transient gain, 0.88 of
the dc current in band 4 at ff, which the model did not take. The comparison now places the
model's first clk_lg edge where the transistor run had it, and the model scales the pump to the
transient gain that the detector deck measures in bands 0 and 15. The ff lock bench
(`build/dev/lock_ff_fixed`, commit 437c014, 2026-12-23, schematic against the model) step_err_pct read 3.13%.
The causes, the hand runs behind them and the runs near both ends of the window are in the note
"Model agreement at both ends of the control window".
