# jesspinedll design guide

This guide describes how the loop works, how it calibrates, and which rules the blocks must keep.
The figures that CI measures are in the README's results table, each with the run that made it.

## The loop

The forwarded clock enters the input buffer (`dll_rx`) and drives ten equal current-starved
differential stages, S0 to S9. S0 makes ph0 and S8 makes ph8, so that ph0 is a starved-stage
edge like every other phase, and S9 only loads ph8. Each of ph0 to ph8 has a phase driver
(`dll_drv`) at the star centre. ph0 to ph7 each drive four equal spine branches (`dll_branch`),
one to each lane tap. ph8 drives the replica branch and three dummy branches, so that its driver
sees the same load as the others.

The phase detector (`dll_pfd`) compares ph0 at the far lane's tap with ph8 at the end of the
replica branch. Both have crossed an identical driver and branch, so the loop sets the delay
that the lanes see, and supply noise or load on the spine moves both inputs alike. A ref edge
sets UP and an fb edge sets DN. UP raises vctrl through the pump (`dll_cp`), and a higher
vctrl means less delay, so a late ph8 shortens the line. The loop capacitor is the only filter,
which makes the loop first order.

The bias block (`dll_bias`) turns vctrl into vbn and vbp for every stage. It also holds the
pump's reference current, which is the same in every band, because the band cancels from the
bandwidth at lock:

    f_bw = Icp * Kd * f_in / (2 pi C)

where Kd is the delay gain of the line (ph0 to ph8) in s/V and C the loop capacitor. At lock the
line delay is one period, and Kd scales with it, so the loop gain per cycle Icp Kd / C and
f_bw / f_in stay nearly constant across bands.

## Control window and bands

The pump is matched only while vctrl lies between 0.25 V (slow end) and 0.45 V (fast end), at
every corner. The band bits b3 to b0 switch capacitors onto both outputs of every stage. Band 0
is the fastest and band 15 the slowest. Adjacent bands overlap, so every period from 2.4 to
4.8 GHz lies inside some band's range within the window.

## Start-up and calibration

The calibration logic runs on clk_lg, the input divided by eight by `dll_div8`.

1. Reset asserts hold, selects band 0 and keeps the detector closed. hold pulls vctrl to the
   hold level, 0.6 vdd, which lies about 30 mV inside the fast end of the window.
2. A binary band search runs with vctrl at the hold level. The line is too slow when the nine
   samples s0 to s8 show three or more edges, or two edges with el at 0, or no edge at all, and
   too fast otherwise. A slow band at a high input frequency can swallow the input's pulses, so
   that the samples read no edge, and that band is too slow. The search keeps the slowest band that is still too fast. Because the search runs
   inside the fast end, the loop keeps room for supply and temperature drift after lock.
3. hold is released and the detector is opened on a rising edge of ph4, which lies between ph0
   and ph8 of the same input edge. The first edges the detector sees are ph8(n) and then
   ph0(n+1), so the loop pulls the delay to one period from either side, within a pull-in
   range of two periods less the reset pulse and the flop delays.
4. Lock is 16 consecutive reads with ph8 inside the window flops' window (within about 8 ps of
   ph0) and a one-period pattern. The one-period check counts edges over s0 to s7 only, because
   at lock ph0 and ph8 coincide and a sample on their edges would read three edges over s0 to
   s8. One or two edges mean one period, three or more a harmonic.
5. Loss of lock is 64 reads outside the window, or a pattern that is not one period. After a
   harmonic reading the search reruns with the failing band as its upper bound. After any other
   loss of lock it searches all sixteen bands, so that a change of input frequency or a drift
   toward a slower band can be followed. cal_fail is raised after three failed searches.

The logic itself is not built yet. Until it is, the lock bench performs steps 1 to 3 itself
(see below).

## Monitor loads

Every branch end, at every tap and at the replica, carries exactly two monitor input inverters
(pmos_rvt and nmos_rvt, l = 20 nm, two fins each). At the far tap they are real: the detector's
ref input at ph0, its en_ck input at ph4, its fb input at the replica's ph8, and one sampler
input on each of ph0 to ph8. Far-tap phases 1, 2, 3, 5, 6 and 7 get one `dll_load` dummy beside
their sampler input, and every other branch end gets two. This keeps the far tap from being
slower than the others.

## Benches

| bench | circuit | figures |
|---|---|---|
| line | input buffer, line, drivers and branches, vctrl swept over the window in all 16 bands | f_high_ghz, f_low_ghz, overlap_pct |
| lock | whole transistor loop at 4.8 GHz from a preset band and vctrl with a phase error | locked, phase_err_ps, power_mw |

The lock bench finds its own band. For each step of a binary search it runs the input buffer,
line, drivers, branches and bias with hold asserted, and it keeps the slowest band whose ph0 to
ph8 delay at the hold level is below one period. A band that passes no edge to ph8 is too slow. It measures that band's delay at 0.30 V too, and presets vctrl so that the loop starts
30 ps from lock, on the fast side where the band allows, else on the slow side. It then raises
en after 1 ns and runs until the error has settled. The figures come from the last 20 input
cycles: locked is 1 when every ph8 edge stays within 8 ps of the next ph0 edge at the far tap,
the error drifts by 0.5 ps or less between the two halves of those cycles, and the line spans
one period to within 12.5%. phase_err_ps is the magnitude of the mean error. power_mw is the
mean power of the main supply over the same cycles. The branches that stand for the other three
taps and the replica's dummies take their restoring inverters and dummy loads from a supply of
their own, which is left out, while the drivers that charge their wires stay on the main supply.

## Benches still to be built

The mismatch bench must include all four taps, each with its own independent mismatch on its
restoring inverters, and report the worst of the 32 adjacent spacings over every seed. The far
tap alone is the best case, because the loop cancels most of the far ph0 path's error there.

The agreement bench must step the loop's own error, not the input phase. It displaces vctrl so
that ph8 starts about 20 ps from ph0 in both the transistor loop and the model, and compares
the decay of the ph8 to ph0 error as a share of that initial error. A step on the input passes
to every phase at once, and the loop corrects only about 8% of it, so that comparison would
pass a model with no pump gain.

The model must include a case that drifts supply and temperature after lock, so that the room
left between the hold level and the fast end of the window is tested.
