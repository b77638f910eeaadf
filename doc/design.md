# jesspinedll design guide

This guide describes how the loop works, how it calibrates, and which rules the blocks must keep.
The figures that CI measures are in the README's results table, each with the run that made it.

## The loop

The forwarded clock enters the input buffer (`dll_rx`) and drives ten equal differential
stages, S0 to S9. S0 makes ph0 and S8 makes ph8, so that ph0 is a line edge like every other
phase, and S9 only loads ph8. Each of ph0 to ph8 has a phase driver (`dll_drv`) at the star
centre. ph0 to ph7 each drive four equal spine branches (`dll_branch`), one to each lane tap.
ph8 drives the replica branch and three dummy branches, so that its driver sees the same load
as the others.

The phase detector (`dll_pfd`) compares ph0 at the far lane's tap with ph8 at the end of the
replica branch. Both have crossed an identical driver and branch, so the loop sets the delay
that the lanes see, and supply noise or load on the spine moves both inputs alike. A ref edge
sets UP and an fb edge sets DN. UP raises vctrl through the pump (`dll_cp`), and a higher
vctrl means less delay, so a late ph8 shortens the line. The loop capacitor (0.2 pF, scaled by
cscale) is the only filter, which makes the loop first order.

## The stage

Each stage (`dll_stage`) is two half stages in series. A half stage is a differential pair of
slvt inverters at full gate drive with a weak cross-coupled keeper, and its delay is set by
ideal capacitors on its outputs: a small fixed load, the band bank, and tuning capacitors behind
slvt pass devices whose gates sit on vbn and vbp. A pass device connects its capacitor only over
the part of the swing that its gate leaves it on, so the tuning moves the delay without starving
any device.

This arrangement is chosen for matching. With 10 mV of threshold on every device, a current set
by a device near weak inversion moves by 11 to 18%, which the first loop's starved stage turned
into 9 to 19% of the spacing. A device at full drive moves by a few percent, the two halves
average their errors, and a threshold offset on a pass device only shifts where its capacitor
connects by 10 mV. The line's stage sigma is 0.43 ps at tt and 0.49 ps at ss (fixed-seed line mismatch runs,
schematic, doc/notes/line-mismatch.md).

The bias (`dll_bias`) turns vctrl into a control current and drops it across two 1.2 kohm
resistors, so that vbn falls and vbp rises as vctrl rises and the line gets faster. The
resistor ratio sets the gain from vctrl to the tuning gates, so rscale cancels from it.

## Pump current and bandwidth

The loop bandwidth is

    f_bw = Icp * Kd / (2 pi C T)

where Kd is the delay gain of the line (ph0 to ph8) in s/V, C the loop capacitor and T the
line delay at lock, which is one input period. The tuning capacitors add nearly the same delay
gain in every band, while T grows with the band bank's capacitance, so the pump current follows
the bank. The pump reference in `dll_bias` is a resistor-set unit current copied through legs
of 3, 1, 2, 4 and 8 fins, the last four switched by the band bits, and `dll_cp` mirrors it six
times. On the model bench's tables the bandwidth then spreads 51 to 66 MHz at tt, 28 to 46 MHz
at ss and 91 to 104 MHz at ff over bands and the window (model figures, doc/notes/loop-tables.md),
so it holds within 1.3:1 to 1.7:1 at a corner but spreads 3.8:1 over corners. The spread
over corners comes from the passives: the bank, the tuning capacitors and Cloop scale with
cscale and the unit current with one over rscale.

## Control window and bands

The pump is matched while vctrl lies between 0.25 V (slow end) and 0.45 V (fast end), at every
corner, except that band 15's sink gives 11% less than its source at 0.25 V since the pump's
rework (about 3 ps of nominal error there, on the pending list). The band bits b3 to b0 switch capacitors onto both outputs of every half stage. Band 0
is the fastest and band 15 the slowest. Adjacent bands overlap by 24% or more at every corner
and temperature end, so every period from 2.4 to 4.8 GHz lies inside some band's range within
the window.

## Start-up and calibration

The controller (`dll_ctrl`) runs on clk_lg, the input divided by eight by `dll_div8`. The
register block runs on the host's register clock, reg_clk, and a monitor in that domain reports
a stopped clk_lg. doc/logic.md gives the ports, registers and clock crossings.

1. Reset asserts hold, selects band 0 and keeps the detector closed. hold pulls vctrl to the
   hold level, 0.56 vdd, which lies 38 mV (ff) to 84 mV (ss) inside the fast end of the window.
2. A binary band search runs with vctrl at the hold level. The line is too slow when the nine
   samples s0 to s8 show three or more edges, or two edges with el at 0, or no edge at all, and
   too fast otherwise. A slow band at a high input frequency can swallow the input's pulses, so
   that the samples read no edge, and that band is too slow. The search keeps the slowest band
   that is still too fast. Because the search runs inside the fast end, the loop keeps some room
   for supply and temperature drift after lock. The room does not cover every drift across the
   whole temperature range, over which the line's delay moves by about a fifth (at tt range_high
   falls from 8.66 GHz at -40 C to 7.11 GHz at 125 C, in the datasheet's Results). At tt and ff,
   a part that locked at one temperature end can reach a rail before the other end, whatever its
   near bits showed, and then relocks in the next band with lol asserted. The period lies inside
   the kept band only while that band's slow end is slower than the next band at the hold level.
   At ss the deep hold level breaks this between bands 0 and 1 (around 3.55 GHz, review R22), so
   a band that is still too fast when the settle limit runs out sends the next search one band
   slower.
3. hold is released and en is raised. The detector opens itself on the next rising edge of ph4,
   which lies between ph0 and ph8 of the same input edge. The first edges it sees are ph8(n) and
   then ph0(n+1), so the loop pulls the delay to one period from either side, within a pull-in
   range of two periods less the reset pulse and the flop delays.
4. Lock is 16 consecutive reads with ph8 inside the window flops' window (within about 8 ps of
   ph0) and a one-period pattern. The one-period check counts edges over s0 to s7 only, because
   at lock ph0 and ph8 coincide and a sample on their edges would read three edges over s0 to
   s8. One or two edges mean one period, three or more a harmonic.
5. Loss of lock is 64 reads outside the window, or a pattern that is not one period. After a
   harmonic reading the search reruns with the failing band as its upper bound. The same holds
   when the settle limit runs out with three or more edges over s0 to s8. Such a line spans more
   than one period, but up to about 1.7 periods the eight samples of s0 to s7 can count only two
   edges (review R28). After any other
   loss of lock it searches all sixteen bands, so that a change of input frequency or a drift
   toward a slower band can be followed. cal_fail is raised after three failed searches, or when
   clk_lg stops.

With band_override set, the search is skipped: band follows the BAND register and hold is
released at once, and en rises at the first clk_lg edge. The lock bench starts the whole loop
this way from a preset vctrl.

## Monitor loads

Every branch end, at every tap and at the replica, carries exactly two monitor input inverters
(pmos_rvt and nmos_rvt, l = 20 nm, two fins each). At the far tap they are real: the input
inverters of the two offset trims at ph0 and at the replica's ph8, the detector's en_ck input
at ph4, and one sampler input on each of ph0 to ph8. Far-tap phases 1, 2, 3, 5, 6 and 7 get one `dll_load` dummy beside
their sampler input, and every other branch end gets two. This keeps the far tap from being
slower than the others.

## Star, taps and interpolators

Each phase driver (`dll_drv`) turns the line's differential pair into one rail edge with an
input pair of 3-fin slvt inverters, joined by a weak cross-coupled pair, and then tapers through
6, 24 and 96 slvt fins into the spine. The taper keeps the input pair's fan-out near two, so the
devices that decide on the line's slow edge switch a small load, and every later stage switches
on a fast edge. Each branch ends in two slvt restoring inverters (4 and 6 fins). Under 10 mV of
threshold offset on every transistor, the tap path (driver, branch and monitor loads) adds
0.82 ps sigma to an adjacent spacing at tt and 1.24 ps at ss, against the 0.4 ps that the
spacing budget leaves it (doc/notes/tap-path-matching.md).

Every tap restores all eight phases, and each tap's interpolator (`dll_pi`) takes its lane's
code from the LANE register: code[5:3] selects phase k and code[2:0] the step w. Every phase
input sees one 2-fin inverter whatever the code, two transmission-gate trees pick phase k and
phase k+1, and a mixing node is driven by 8-w units from phase k and w units from phase k+1,
slowed so that the two edges overlap there. The ends of the ph8 spine (the replica and its three
dummies) carry `dll_pi_load`, the interpolator's input stage alone, and so do the tap phases of
the whole-loop and table decks, which leave the interpolators out because a tap sees nothing of
them beyond that stage (doc/notes/phase-interpolator.md). The lane's clock input that every
interpolator drives in the benches is an lvt inverter of 4 fins into one of 12 fins, with 1 fF
of route.

## Offset calibration

The detector's lock point sets the ph7 to ph0 spacing, and under mismatch the pump's offset is
the largest term of the spacing error: the pump's source and sink are matched through a replica
branch whose devices carry their own offsets, so a seed can lock 20.6 ps from the circuit
without offsets at tt (10.7 ps sigma over eight seeds, review R24, doc/notes/pump-mismatch.md).
The loop therefore cancels its own offset. Each detector input passes through a trim
(`dll_trim`): the tap's load inverter, a copy for the arbiter, and a chain of inverters with a
binary bank of switch fins on its middle nodes, 127 steps of 0.10 to 0.35 ps. The arbiter
(`dll_arb`), a mutual-exclusion element on the two copies with a metastability filter, a
winner latch and a flop on clk_lg, says which tap's edge came first. The logic searches the
code (sign and magnitude, one trim delayed and the other at zero) until adjacent codes disagree,
and keeps tracking it. Everything behind the arbiter is inside the calibration, so what remains
is the arbiter's own offset (0.22 ps sigma at tt, 0.33 ps at ss), the stages between tap and
arbiter (0.27 and 0.42 ps), one step, and the two branches' mismatch
(doc/notes/offset-trim.md, doc/notes/offset-calibration.md).

The rail check (`dll_rail`) compares vctrl with four taps of a ladder on vdd: rail_lo and rail_hi
outside the window by 3 sigma of their offsets, near_lo and near_hi inside it. A railed loop
never counts as lock, and a rail steps the band (doc/notes/rail-check.md).

## Benches

| bench | circuit | figures |
|---|---|---|
| line | input buffer, line, drivers and branches, vctrl swept over the window in all 16 bands | f_high_ghz, f_low_ghz, overlap_pct |
| model | block tables at the corner (line delay by band and vctrl, pump currents by band, detector, sampler, divider and hold), then the loop model | cold_lock_us, bands_rejecting_false_lock, unlocked_points, bw_min_mhz, bw_max_mhz, bw_ratio, and the nominal cold starts' start_* figures, which no row reads |
| lock | the short block tables and the line table of the bands that the model's nominal cold starts at 2.4, 3.6 and 4.8 GHz visit, then the whole transistor loop at 4.8 GHz with the Verilated `dll_ctrl` in it through d_cosim, from that band and a vctrl preset about 20 ps from lock | locked, phase_err_ps, power_mw, logic_lock, step_err_pct, and the start_* figures |
| logic | the self-checking logic bench around the model on the committed tables at tt, and the Icarus reset test | failures, reset_unknowns |
| star | line, drivers, the four-tap star with its loads and an interpolator into a lane clock input at each tap, at the pump's zero-current point at 4.8 GHz; the skew at code 0, then the 64-code step table | skew_ps, step_max_ps, step_min_ps, dnl_steps, inl_steps, monotonic |
| mismatch | the star deck with 10 mV on every transistor, fixed seeds, each brought to its own zero-current point with its own detector and pump offsets | spacing_err_ps, seeds |
| line_mismatch | line, drivers and taps' branches with 20 fixed seeds of 10 mV, each seed brought to its own lock point (make target, no row) | stage sigma and worst |

The lock bench judges the last 20 of 200 input cycles: locked is 1 when every ph8 edge stays
within 8 ps of the next ph0 edge at the far tap, the error drifts by 0.5 ps or less between the
two halves of those cycles, and the line spans one period to within 12.5%. phase_err_ps is the
magnitude of the mean error, and power_mw the mean power of the main supply over the same
cycles. The branches that stand for the other three taps and the replica's dummies take their
restoring inverters and dummy loads from a supply of their own, which is left out of power_mw,
while the drivers that charge their wires stay on the main supply. step_err_pct compares the
decay of the ph8 to ph0 error in the transistor loop with the model's from the same vctrl, as a
share of the initial error. The model of that comparison takes the lock band's own ph0 latency,
the mean over that band's table points, because the mean over all bands lies up to a third of a
period away and shifts the model's response by a cycle (review R40). doc/notes/loop-tables.md
and doc/notes/loop-whole-run.md give the decks, the time step and the run times.

At ff the lock bench runs the specification's two stand-in runs in place of the whole loop, and
at tt and ss it hands over to them when the whole loop's time step collapses
(doc/notes/loop-whole-run.md).

## Jitter

Supply ripple is measured with vctrl held at the lock point, on the line, the spine with every tap,
the idle pump and the bias, with 20 mV peak-to-peak at 100 MHz at the supply pins. The delay from
each input edge to each tap phase grows along the line, so the last phase (ph7) sets the figure,
and the four taps agree within 0.001 ps. The worst case is ss at -40 C, where the search keeps
band 0 at 0.30 V (doc/notes/ripple-jitter.md).

Random jitter is an estimate, because ngspice has no periodic noise analysis. Each device's noise
is taken with `.noise` at bias points along a locked cycle's trajectory and combined with the
impulse sensitivities of charge kicks in one transient. vctrl is taken through its transfer, the
pump's current noise on the loop capacitor times the delay's slope against vctrl, and it sets
nearly all of the figure, because no credit is taken for the loop, which removes it below its
bandwidth (doc/notes/noise-estimate.md).
