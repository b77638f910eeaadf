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
therefore runs at a sixtieth of the period (3.47 ps), and a run that still collapses runs again
at a hundred and twentieth, which doubles its time.
The logic's lock bit needs 16 reads of clk_lg (27 ns) after the error enters the window, and the
error fell from 25 to 17 ps in 15 cycles in these runs (a time constant of about 40 cycles), so
fewer cycles would end the run before the logic can assert lock.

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
took 32 minutes. The specification's two stand-in runs (a settling run with a behavioural line
fitted at the corner, and ten reference cycles on transistors started in lock) are not built. The first tt run at a
fiftieth of the period collapsed its step and reran at a hundredth, which took 1696 s.
