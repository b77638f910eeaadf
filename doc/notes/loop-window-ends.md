# Model agreement at both ends of the control window

The lock bench compares the loop model with the transistor loop on one step: the whole-loop deck
runs from vctrl displaced by about 20 ps of delay, the model runs in the same band from the same
vctrl, and step_err_pct is the largest gap between the two error traces as a share of the first
transistor error. Once the lock point may lie anywhere in the control window (0.25 to 0.45 V),
the model must hold near both ends. At ff the comparison read 24.6% in the CI run of fc9257a,
against the project's 20%.

## The ff miss

In the run `build/dev/lock_ff` (commit 6f30d10, 2026-12-23, schematic against the model) the ff
lock bench locked in band 4 with the lock point of `line.tab` at 0.289 V and started the reference
run at 0.383 V. The transistor error stayed at -20.4 ps for the four traced cycles 0 to 3, moved
by 1.0 ps in cycle 4 and then decayed by a factor of about 0.855 a cycle. The model held -19.9 ps
for cycles 0 to 2 only, and then decayed by 0.83 to 0.84 a cycle. The model was therefore faster
than the transistors, and the worst gap (5.0 ps in cycle 4, 24.6% of 20.4 ps) came from its early
start. The trajectory ran from 0.383 V to 0.313 V, so it never came near the slow end.

## Causes

Three causes were measured. The first two set the figure, and the third matters only within
about 20 mV of the slow end.

**The model's enable came two cycles early.** The model starts one period before the first
traced cycle with its first clk_lg edge a divider delay after its first input edge, and the
logic raises en at that edge. In the transistor run the divider gave its first clk_lg edge at
1.026 ns, a divider delay after the fourth input edge that follows the reset's release. That is
581.6 ps after the input edge that the model's start stands for, and 419.6 ps (two periods)
later than the model's own. Run again on the same tables with its first clk_lg edge placed
there, the model's trace alone gave 5.8% against the same transistor trace.

**The pump's transient gain is below its dc current.** The model took the dc currents of
`pump.tab`, while the charge that the pump delivers a cycle against the phase error is smaller.
The detector deck was run by hand on the tables of the same run (folder
`build/dev/check/det_*`), with the gain taken from fb at -4 and +4 ps.

| band | vctrl | transient gain | mean dc current | share |
|---|---|---|---|---|
| 0 | 0.25 V | 44.83 uA | 55.39 uA | 0.809 |
| 0 | 0.29 V | 44.81 uA | 54.65 uA | 0.820 |
| 0 | 0.35 V | 44.44 uA | 53.16 uA | 0.836 |
| 0 | 0.45 V | 41.37 uA | 50.00 uA | 0.827 |
| 4 | 0.25 V | 91.87 uA | 105.22 uA | 0.873 |
| 4 | 0.29 V | 91.91 uA | 104.02 uA | 0.884 |
| 4 | 0.35 V | 90.79 uA | 101.58 uA | 0.894 |
| 4 | 0.45 V | 84.08 uA | 95.29 uA | 0.882 |
| 8 | 0.35 V | 131.6 uA | 143.5 uA | 0.917 |
| 15 | 0.25 V | 182.7 uA | 196.8 uA | 0.929 |
| 15 | 0.35 V | 186.4 uA | 199.3 uA | 0.936 |
| 15 | 0.45 V | 167.1 uA | 180.2 uA | 0.927 |

The share changes little across the window within a band (at most 3%), but it rises with the
band's current, from 0.84 in band 0 to 0.94 in band 15. The 0.81 quoted earlier
for ff is band 0's figure, while the loop locked in band 4, where the share is 0.88 to 0.89. The
deficit grows slowly with the current, so a straight line in the dc current through the gains
of bands 0 and 15 at 0.35 V gives 91.5 uA in band 4 and 132.2 uA in band 8 at 0.35 V, within
0.8% of the measured gains. Across the window the same line stays within 4% of every measured
gain in the table, reading high by 2 to 4% at the slow end of bands 0 and 4.

**The line table's slope falls off at the slow end.** The line deck of band 4 was run by hand
with seven extra levels (folder `build/dev/check/line_b4`, ff, same tables), against the model's
interpolated delay and slope of the same run's `line.tab`.

| vctrl | transistor delay | model delay | transistor slope (between levels) | model slope |
|---|---|---|---|---|
| 0.43 V | 178.67 ps | 178.78 ps | 193 ps/V (0.39 to 0.43 V) | 190 ps/V |
| 0.39 V | 186.41 ps | 187.00 ps | 227 ps/V (0.33 to 0.39 V) | 216 ps/V |
| 0.33 V | 200.03 ps | 200.07 ps | 221 ps/V (0.31 to 0.33 V) | 231 ps/V |
| 0.31 V | 204.44 ps | 204.75 ps | 223 ps/V (0.29 to 0.31 V) | 236 ps/V |
| 0.29 V | 208.91 ps | 209.39 ps | 219 ps/V (0.27 to 0.29 V) | 226 ps/V |
| 0.27 V | 213.29 ps | 213.69 ps | 203 ps/V (0.25 to 0.27 V) | 202 ps/V |
| 0.26 V | 215.19 ps | 215.62 ps | | 184 ps/V |
| 0.25 V | 217.36 ps (line.tab) | 217.36 ps | | 163 ps/V |

The delay agrees within 0.6 ps everywhere, and the slope within 6% from 0.27 to 0.43 V. Below
0.27 V the model blends in the parabola through 0.15 V, where the delay flattens, so its slope at
0.25 V is about 20% under the 203 ps/V that the transistors give between 0.25 and 0.27 V. At the
fast end the transistors give 173 ps/V between 0.43 and 0.45 V, and the model 166 to 190 ps/V. A
level inside each end of the line table's grid (for example 0.30 and 0.40 V) would remove the
slow-end fall, at the cost of two more points a band. The line table's grid was left as it is.

A fourth effect remains and is not modelled. On transistors an edge already in the line feels
the charge that the pump delivers while it travels, so the first correction shows partly one
cycle earlier than in the model, where the delay is set by vctrl at the input edge. It is the
1.0 ps partial step of cycle 4 above.

## Changes

| part | change |
|---|---|
| `bench/table_detector.sp` | the band 0 points as before, then fb at -4 and +4 ps in band 15; five cycles a run: the detector opens one cycle before the two measured ones, the pulse widths are taken at the first measured ref edge, and the run stops at the end of the last measured cycle |
| `bench/loop.sh` (detector) | blocks.txt gains `pump_gain_band0_ua`, `pump_gain_band15_ua` and `pump_gain_vctrl_v` |
| `model/tables.cpp`, `model/tables.hpp`, `model/tests/test_model.cpp` | the pump's up and dn currents are scaled to the transient gain, a straight line in the mean dc current through bands 0 and 15, with a unit test |
| `bench/loop.sh` (model_compare) and `model/main.cpp` | the model's first clk_lg edge is placed where the transistor divider gave its first one (`step --first-clock-ps`) |
| `bench/loop.sh` (ends), `Makefile`, `signoff/jesspinedll.toml` | the `window_ends` bench and `make window-ends` |

Two measured cycles after one settling cycle gave the same charges as the four measured cycles
of the old deck, to 0.1% in bands 0 and 4 at 0.35 V (ff). The zero-charge offset moved from
-1.123 to -1.124 ps, and the reset pulse did not move. The deck's five runs took 2.4 s of analysis
at ff in `build/dev/lock_ff_fixed` against 4.2 s for the old three in `build/dev/lock_ff`, so the
tables of every model and lock bench lose about 1.8 s of CPU at ff.

The first shortened deck ended the run half a period after the last ref edge and took the pulse
widths at that edge. At ss (125 C, 0.665 V) the pulses of that edge had not fallen by then, the
width measurement failed and the bench stopped (`make window-ends CORNER=ss` on commit cbf6223,
whose folder the later ss runs replaced). The deck now takes the widths at the first measured ref
edge. By hand on the ss header and netlist of that run (folder `build/dev/check/fix_*`), the new deck gave 33.38 uA of gain in band 0 against 33.33 uA
from the old deck, a zero-charge offset of 0.068 against 0.067 ps and the same 35.83 ps pulse,
in 3.7 s of analysis against 5.9 s. At ff the fixed deck gave the same charges and pulse as
before to the last digit printed.

The bandwidth rows now take the transient gain as Icp, as the loop_bw budget asks. On the ff
tables of the model bench run `build/dev/model_ff` (commit 437c014, model figures), bw_min_mhz and
bw_max_mhz read 68.13 and 108.43 MHz and bw_ratio 0.0411, where the same tables without the gains
give 73.14, 118.66 MHz and 0.0441. That bench printed its figures but then stopped with a shell
error, because its script was edited while it ran, so its rows were not judged. tt and ss were
not run for the bandwidth rows.

## Window ends

`make window-ends CORNER=ff` runs the bench `window_ends`. It measures the tables as the lock bench
does, adds the cold start band's two neighbours to the line table, and takes the band whose lock
point at 4.8 GHz lies lowest inside the window for the slow end and the band whose lock point
lies highest for the fast end. One band step moves the lock point by about 120 mV, so a band
alone rarely lands within 30 mV of an end. A band whose model lock point lies within 30 mV of its
end keeps the cold start's offset code. Otherwise the bench forces the offset code that brings
the model's settled lock point to 20 mV inside the end (0.27 and 0.43 V, found by secant steps on
600-cycle model runs), which is what a calibrated detector offset of a few ps does. It fails when
no code brings the lock point within 30 mV.

The trims act behind the sampler, so a code moves the settled error in front of the trims by
about the trim's delay. Where that error lies outside the sampler's window (-7 to +7 ps at ff),
the logic would never assert lock there. The step runs need no lock bit, so the bench asks the
model only for a settled error (its last 20 cycles within 0.1 ps) and prints that error as
`slow_lock_error_ps` and `fast_lock_error_ps`. The ff rows below came from the first version of
the bench (commit 437c014), which also asked for the model's lock bit. Both of its ends settled
inside the window there, at +5.7 and -6.3 ps in the model. Each end then runs the whole-loop deck for 16 input
cycles from 20 ps of delay away on the window's inner side, with the same code forced, and the
model from the same start. The two reference runs go side by side. The bench prints
`slow_step_err_pct` and `fast_step_err_pct` with the band, code, model lock point and start of
each end.

Note that the code makes the locked error nonzero in front of the trims (about +4 ps at the slow
end and -3 ps at the fast end at ff), so the first traced error is about 15 ps and not 20 ps, and
step_err_pct, which divides by the first error, reads higher than it would for a step to zero.

## Results

All figures compare the schematic (whole-loop deck with the Verilated logic) with the model. The
first row ran on commit 6f30d10, the ff rows on 437c014, the tt lock bench on 3312a05 and the tt
window ends on 37f6ff1, all on 2026-12-23. The gap as a share of the step divides the
worst gap by the distance from the first transistor error to the model's settled error, which a
forced code moves off zero. The bench prints it from commit cbf6223 on, and the table gives it
worked out from the printed figures for the earlier runs.

| run | folder | band, code | model lock point | settled error | first error | step_err_pct | worst gap | gap of step | worst cycle |
|---|---|---|---|---|---|---|---|---|---|
| ff lock bench before the changes | build/dev/lock_ff | 4, 6 | 0.289 V (line.tab) | | -20.4 ps | 24.6 | 5.03 ps | | 4 |
| ff lock bench | build/dev/lock_ff_fixed | 4, 6 | 0.289 V (line.tab) | | -20.4 ps | 3.13 | 0.64 ps | | 1 |
| ff slow end | build/run/window_ends_ff | 4, -24 | 0.268 V | +5.7 ps | -15.6 ps | 5.00 | 0.78 ps | 3.7% | 5 |
| ff fast end | build/run/window_ends_ff | 5, 40 | 0.432 V | -6.3 ps | 14.1 ps | 11.8 | 1.67 ps | 8.2% | 4 |
| tt lock bench | build/dev/lock_tt_clean | 2, 2 | 0.424 V (line.tab) | | -20.2 ps | 6.07 | 1.23 ps | | 43 |
| tt slow end | build/run/window_ends_tt | 1, -55 | 0.268 V | +12.4 ps | -7.3 ps | 21.6 | 1.57 ps | 8.0% | 9 |
| tt fast end | build/run/window_ends_tt | 2, 2 | 0.422 V | +0.2 ps | 20.9 ps | 10.7 | 2.24 ps | 10.8% | 4 |

On the ff tables of `build/dev/lock_ff`, the model alone gave 21.9% with the transient gain and
the old start, 5.8% with the new start and dc currents, and 3.1% with both (hand runs of
`dll_model step` against the same transistor trace). The tt lock bench ran its whole loop of 200
cycles (880 s of analysis) and read 6.07%, as the last CI run's 6.1% before the changes.

At tt the slow end needs code -55, whose settled error of 12.4 ps lies outside the sampler's
window, because a code moves the lock point by only 0.58 mV there (about 370 ps/V of delay gain
in band 1). Band 1 locks at 0.2975 V with the cold code, so no lock point within the window's
lock condition comes closer than about 0.28 V at tt, and the slow-end row checks the loop's
dynamics there rather than a state that the logic would call locked. Its step_err_pct divides
a 1.57 ps gap by a first error of 7.3 ps.

At the ff fast end the transistors moved 1.1 ps in cycle 2, a cycle before the model's first
step, and the gap of 1.1 to 1.7 ps that follows is that lead. At the ff slow end the same kind of
partial step (1.0 ps in cycle 4) is offset by a first error 0.5 ps larger on transistors than in
the model. The ff slow-end run ended at 0.288 V, so it did not reach the last 20 mV where the
model's slope falls off. At the tt slow end the transistors corrected about 20% more slowly than
the model over cycles 4 to 11 (1.29 against 1.61 ps a cycle on average).

## The next cause: the two sides of the pump's gain

The detector deck's points on either side of zero give the gain for a late fb (up side, 0 to
+4 ps) and an early fb (dn side, -4 to 0 ps) separately (ff hand runs above).

| band | vctrl | dn side | up side |
|---|---|---|---|
| 0 | 0.25 V | 54.9 uA | 34.7 uA |
| 0 | 0.29 V | 48.4 uA | 41.2 uA |
| 0 | 0.35 V | 41.1 uA | 47.8 uA |
| 0 | 0.45 V | 38.1 uA | 44.6 uA |
| 4 | 0.25 V | 107.3 uA | 76.4 uA |
| 4 | 0.29 V | 97.0 uA | 86.8 uA |
| 4 | 0.35 V | 82.3 uA | 99.3 uA |
| 4 | 0.45 V | 72.5 uA | 95.7 uA |

Near the slow end the dn side is the stronger by up to 40%, and from the middle up the up side
is. The model takes their mean. Each end run agrees in sign with this: a positive error (up
pulses) near the slow end was slower on transistors (tt slow end), a positive error near the fast
end faster (ff and tt fast ends), and a negative error in the middle slower late in the run (ff
lock bench). These are small-signal slopes within 4 ps of zero, and the ends were not measured at
tt or ss, so this is the likely next cause rather than a shown one. Giving the model both sides
would need the detector deck at both ends of the window as well, about four more short runs a
table.

## Left open

- The model sets an edge's delay by vctrl at its input edge, while on transistors an edge in the
  line feels the charge pumped during its flight.
- The line table's slope below 0.27 V reads up to 20% low against transistors at ff.
- The two sides of the pump's gain (above).
- At ss the window ends give no figure, as the next section says.
- The ss lock bench and the model benches at tt and ss were not run with these changes.

## ss

At ss (125 C, 0.665 V) only band 0 locks inside the window at 4.8 GHz, at 0.382 V, since no band
is faster. `make window-ends CORNER=ss` (folder `build/run/window_ends_ss`, commit 3fbb2f4,
schematic against the model) therefore failed. At the slow end code -127 brings the model's lock
point only to 0.310 V. At the fast end code 76 brings it to 0.435 V, but with a settled error of
-18.3 ps in front of the trims, so the start 20 ps away traced a first error of only 1.6 ps and
meas compare refused the step, which it measures from zero and wants 5 ps or more. A comparison
that measures the step from the model's settled error would judge this end. The run before it
(`build/run/window_ends_ss_first`, commit 1ca5690) stopped after the slow end alone.
