# Loop benches: block tables

`bash bench/loop.sh tables` measures the blocks at one corner and writes the three tables that
the loop model reads: `line.tab`, `pump.tab` and `blocks.txt`, in the run folder that signoff
gives it. The `model` and `lock` benches start with the same step, and the logic bench calls it
alone at tt. You run it through signoff, for example:

    signoff sim signoff/jesspinedll.toml model --corner ss --out build/loop/ss

## Decks

| deck | circuit | what it gives |
|---|---|---|
| `bench/table_line.sp` | input buffer, line, bias, drivers and far branches on ph0 and ph8 with their monitors, three lumped branches on each, driver input gates on ph1 to ph7 | `line.tab`, `ph0_latency_ps` |
| `bench/table_pump.sp` | two pumps with their own bias, one with up on and one with dn on, vctrl swept by a DC source, every band | `pump.tab` |
| `bench/table_detector.sp` | ref, fb and en_ck each through a driver, branch and monitor, into dll_pfd and dll_cp with vctrl held at 0.35 V, fb at -4, 0 and +4 ps | `detector_offset_ps`, `reset_pulse_ps` |
| `bench/table_sampler.sp` | input buffer and divider clocking dll_sample, ph0 and ph8 each through a driver, branch and monitor, ph8 walking 1.5 ps a cycle from -14 ps | `window_lo_ps`, `window_hi_ps`, `el_offset_ps`, `divider_delay_ps`, `sample_delay_ps` |
| `bench/table_hold.sp` | bias with hold asserted, idle pump, loop capacitor and the line's bias gates, from 0.20 V | `hold_level_v`, `hold_tau_ns` |

`cloop_pf` is the core's `cloop` parameter times `cscale`, and `vdd_v` is the corner's supply.

## Line table

Each band runs once, with its four vctrl points (0.50, 0.40, 0.30 and 0.20 V) in the same
ngspice session. Every point starts from its own operating point, so no edge waits for the bias
to settle after a vctrl step. Every input edge after the first two is followed through all nine
phases to both taps. Each hop is one stage, well under a period, so an edge stays with its own
input cycle, and a lost pulse shows as a hop of a period or more. The last two edges that reach
tap8 give the delay and how much it still moves. A point that passes no edge, or loses one on the
way, is written with passes = 0.

The input period of a band is 0.7 of the band's delay in mid-window, and never shorter than at
4.8 GHz, so that the pulses are about as wide as in use. Bands 0 and 15 run first with long runs,
and the run lengths of the other bands are interpolated from them. A band whose delay still moves
by more than 0.5% a cycle inside the control window, or 1% at the two spare points, runs again
half as long again. A second failure stops the bench.

## Pump and sampler figures

dll_bias takes the band bits, because the pump reference is to follow the band bank. The pump
deck therefore sweeps every band. The columns `up_ua` and `dn_ua` of `pump.tab` hold band 0, and
`up_ua_bandN` and `dn_ua_bandN` hold band N, so that the model can pick its band's currents once
it reads them.

The window and el thresholds are the ph8 offsets at which the ph0-clocked flops of dll_sample
flip, each taken halfway between the two sweep cycles around the flip (1.5 ps apart).
`sample_delay_ps` is an estimate from the clock path: the delay from clk_lg to the sense flops'
clock, less the delay from the tap to the flop input. It leaves out the flops' own aperture,
which is a few ps. `divider_delay_ps` is taken from the last input rising edge at least 20 ps
before a clk_lg rising edge, at 4.8 GHz.

## What failed

Stepping vctrl through the grid inside one transient needed 500 ps of settling at every step with
the first bias. The reworked bias (a 5 kohm, 50 fF node on vbn and vbp) settles more slowly: at
tt the delay of band 0 still moved by 3.5 to 7.8 ps a cycle 750 ps after a 0.1 V step. The points
therefore run from their own operating points. The first edges after an operating point are
also slow to settle at 0.20 V: bands 1 to 8 still moved by 1.7 to 3.1 ps a cycle after three
edges at tt, so that point is held to 1% a cycle. These runs were `signoff sim` of the `tables`
bench at tt, in `build/loop/tt1`.

A first sweep of bands 1 to 14 used an input period of about 0.3 of the band's longest delay, to
keep the runs short. Bands 7 and 9 then lost pulses at 0.20 V that they pass at their own lock
periods, so the period now follows the band's delay.

At ss 125 C, bands 1 to 4 at a 208 ps period kept changing their delay by 4 to 33 ps a cycle, and
by a whole period where a pulse was lost on the way. A point that still has no steady edge in the
longer run is now written with passes = 0 and named in a comment line of `line.tab`, so that the
table says what the line does at that period instead of stopping the bench. At ff -40 C the
transient of band 0 collapsed its time step at the input pad with 4 ps steps, and a band that
does so runs again with 2 ps steps, as the line bench does.

## Run time

The tables step is meant to take 6 minutes or less on one thread, and it does not. With one
simulation at a time (`LOOP_JOBS=1`), the step took 760 s at tt (`build/loop/tt_lock2`), on a
machine shared with other runs. The line table is most of it: the reworked stage is two half
stages with varactors, so the line deck holds about 550 devices, and each band costs 20 to 70 s
for four operating points and their transients. The sampler deck takes about 60 s and the other
decks a few seconds each. With the default of three simulations at a time the step took 447 s of
wall time at tt (`build/loop/tt_lock`).

## Still open

Two faults of the table stand as it is committed. A point is written with passes = 0 when an
edge is lost anywhere after the first two input edges, so a start-up loss (for example "band 7
point 2: passes no edge (1 lost, 4 at ph8)" at tt, where later edges arrive steadily) reads as
a line that passes nothing. And the grid of 0.50, 0.40, 0.30 and 0.20 V gives the model only two
intervals inside the window, so where the delay flattens near the fast end the slope between
0.40 and 0.50 V reads as nearly zero and the model's bandwidth reads 0 MHz at some lock points
(run `build/loop/tt_final`: bw_min_mhz 0.00, unlocked_points 5).

A rework was tried: one transient a band with vctrl stepped from 0.50 to 0.20 V in 0.05 V steps,
each point measured on a window of edges 80 ps after its step, and passes = 0 only where the
measured edges are lost or never reach tap8 in a longer rerun. At tt it gave steady delays (band
0 at 0.50 V passes at 117.4 ps where the committed table wrote nothing) and settled within 0.01
ps one edge after each step. It was not committed, because it had not run to the model's
figures at ss and ff, and because it costs about the same (a band took 35 to 133 s of analysis
with seven points, so 15 to 20 CPU minutes a corner at tt and ss). The lever that remains is the
4 ps step held for every band, which a start-up at a fine step followed by a fiftieth of the
period would cut.
