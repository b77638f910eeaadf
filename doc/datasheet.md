# jesspinedll datasheet

jesspinedll is the receive-clock IP of a four-lane forwarded-clock receiver on ASAP7. A
multiphase delay-locked loop takes the forwarded clock (2.4 to 4.8 GHz) and makes eight phases
45 degrees apart. A repeater-free star spine carries them to four lane taps, and at each tap an
interpolator places that lane's clock in 64 steps a period. The loop's feedback is taken after
the spine, so the loop sets the spacing that the lanes see. The design is pre-layout: every
figure below is from the schematic, the loop model or an estimate, and none from a drawn layout.

## Ports and supplies

| port | direction | width | function |
|---|---|---|---|
| ckin (differential) | in | 1 | forwarded clock, 2.4 to 4.8 GHz |
| lane0 to lane3 clock | out | 1 each | lane clocks from the tap interpolators |
| reg_clk | in | 1 | register clock, 25 to 200 MHz |
| rst_n | in | 1 | asynchronous reset, active low |
| addr | in | 3 | register address, on reg_clk |
| write | in | 1 | write strobe, taken on the rising edge of reg_clk |
| write_data | in | 8 | write data |
| read_data | out | 8 | register addressed at the previous rising edge |
| vdd | supply | | 0.7 V, 5% either way |
| vss | ground | | |

The tap inverters and dummy loads run from a supply of their own, which the power row leaves out.

## Registers

| addr | name | bits | access | function |
|---|---|---|---|---|
| 0 | CTRL | [0] enable | read and write | runs the calibration while set |
| | | [1] restart | write only, reads 0 | starts a new calibration and clears clock_lost |
| | | [2] band_override | read and write | runs the loop in the BAND register's band with no search (write BAND first) |
| | | [3] offset_override | read and write | uses the forced offset code (OFFSET and offset_sign); the offset calibration neither searches nor tracks (write OFFSET and offset_sign first) |
| | | [4] offset_sign | read and write | a write sets the sign of the forced offset code, a read returns the sign of the code in use |
| 1 | BAND | [3:0] | read and write | a write sets the forced band, a read returns the band in use |
| 2 | STATUS | [0] lock, [1] lol, [2] cal_fail, [4:3] searches, [5] clock_lost, [6] near_lo, [7] near_hi | read only | calibration state, and whether vctrl lies near the slow or the fast end of the control window |
| 3 to 6 | LANE0 to LANE3 | [5:0] code | read and write | phase [5:3] and step [2:0] of each lane's interpolator |
| 7 | OFFSET | [7:0] magnitude | read and write | a write sets the magnitude of the forced offset code, a read returns the magnitude of the code in use |

The offset code is sign and magnitude, with eight bits of magnitude in OFFSET and the sign in
CTRL. A positive code delays the detector's ph8 input by that many trim steps, and a negative
code its ph0 input. At ss and 125 C the largest step is 0.352 ps and the 255 steps span 70.4 ps,
and at ff and -40 C 0.259 ps and 51.5 ps (trim bench, schematic, commit f6ad520, runs
build/dev/trim_ss125_c and build/dev/trim_ff_m40_c of 2026-12-23). The trim has not run on its
bench at tt or at the other temperature ends yet. To force a code, write OFFSET, then CTRL with
offset_sign and without offset_override, then CTRL again with both, and keep offset_sign in
every later write to CTRL while the override is in use.

## Start-up and calibration

1. Assert rst_n. The line is held at its minimum delay in band 0.
2. Write 1 to CTRL. A binary band search runs with vctrl at the hold level.
3. The loop then takes over. A fixed count of reads later the offset calibration searches the
   trim code on the arbiter's decisions, and it ends at the first sign change between adjacent
   codes, so the residual is one step at most. The code is then tracked, and it moves only
   when the arbiter's reads at the kept code and its neighbour stop disagreeing.
4. Lock is asserted after 16 good sampler reads in a row with vctrl inside the rail
   comparators' thresholds, judged only after the calibration's search. Poll STATUS until lock
   reads 1. The loop model gives a cold start of 0.39 us at 2.4 GHz and 0.19 us at 4.8 GHz with
   no detector offset, and 0.89 us and 0.44 us with 20 ps of offset (logic bench, model on the
   committed tables at tt, commit b7deb13, run build/dev/logic of 2026-12-23). Lock implies a calibrated offset.
5. Write the lane codes whenever you need to.

After lock, 64 reads in a row outside the window, or vctrl at a rail, clear lock and assert lol.
A rail steps the band toward its side and the loop relocks with a new calibration. A lock point
near an end of the control window is kept, and STATUS shows it in near_lo or near_hi: such a
part has less room for drift before a rail steps its band. The room does not cover every drift
across the whole temperature range. At tt and ff, a part that locked at one temperature end can
reach a rail before the other end, whatever its near bits showed, and then relocks in the next
band with lol asserted. If cal_fail is set with clock_lost at 0, three searches failed, which an
offset beyond the trim's range also gives: write 3 to CTRL to try again. If clock_lost is set,
clk_lg has stopped, and you must restore the input clock before a restart. The calibration
logic's user guide gives the timing in full.

For test, force the code as above: the trims then take that code, and the
calibration neither searches nor tracks. Clearing bit 3 hands the code in use to tracking.

## Operating range

| quantity | range |
|---|---|
| input frequency | 2.4 to 4.8 GHz |
| supply | 0.665 to 0.735 V |
| temperature | -40 to 125 C |
| pump control window (vctrl) | 0.25 to 0.45 V |
| tap loads | every tap phase carries the interpolator input stage (dll_pi_load), the far tap also the detector and sampler inputs, the other taps dummy copies of them |

## Input clock

The forwarded clock enters through the receiver's CMOS inverters (dll_rx), so it must be a
differential clock at CMOS levels. Every bench drives it as you see below, and no other input
has been simulated.

| quantity | as simulated |
|---|---|
| swing | 0 to vdd on each side, the two sides in antiphase |
| common mode | vdd/2 |
| duty cycle | 50% |
| edge rate | 20 ps from 10 to 90% |
| source | 100 ohm on each side (scaled with the corner's resistors), into 5 fF of pad capacitance |

A smaller swing, another common mode, a duty cycle away from 50% or a skew between the two
sides has not been characterised. The receiver's cross-coupled pair pulls the two sides' edges
together before the line, which is differential from its first stage.

## Lane interpolator codes

Each code moves the lane clock by a 64th of the period (3.26 ps at 4.8 GHz). Code bits [5:3]
choose the pair of adjacent phases and bits [2:0] the step between them. Code 63 wraps to 0.

## Lane clocks

Each lane clock comes out of the tap's interpolator through the lane's clock input stage
(bench/lane.sp, two inverters). Its duty cycle is not 50%, because the interpolator's mixing
node rises and falls at different rates.

| corner | duty cycle at 4.8 GHz |
|---|---|
| tt | 54.6 to 54.8% |
| ss | 57.4 to 57.9% |
| ff | 53.0 to 53.1% |

These are the four lanes' medians over the cycles whose period lies within 1 ps of the input's
(so none in which the code changed), at vdd/2 of the lane clock, from the star bench's data of
the clean-clone CI run of commit 2831b35 on 2026-12-23 (folder spec/star/CORNER/nominal/final),
read with `meas edges`. If you use both edges of a lane clock, allow for this. The duty cycle is
not a row of the specification and no bench checks it.

## Results

Every figure is from the clean-clone CI run c8k of commit d69079a on 2026-12-23, folders
build/signoff/jesspinedll/spec/BENCH/CORNER of that clone. The line and ripple rows give -40 /
125 C. Margin is the distance to the limit at the worst corner, negative where the row is
missed. Schematic means ngspice on the kit's models with wire loads, model means the loop model
on block tables from the same bench and corner, and estimate means the noise estimate from
device noise and kick sensitivities.

| row | limit | source | tt | ss | ff | margin |
|---|---|---|---|---|---|---|
| range_high (-40 / 125 C) | at least 4.8 GHz | schematic, line | 8.66 / 7.11 GHz | 6.68 / 5.35 GHz | 11.13 / 9.13 GHz | 0.55 GHz |
| range_low (-40 / 125 C) | at most 2.4 GHz | schematic, line | 1.35 / 1.15 GHz | 0.87 / 0.74 GHz | 2.14 / 1.83 GHz | 0.26 GHz |
| band_overlap (-40 / 125 C) | at least 10% | schematic, line | 37.0 / 31.1% | 34.4 / 23.7% | 43.2 / 37.2% | 13.7 points |
| false_lock_rejected | 16 bands | model, model bench | 16 | 16 | 16 | met, no slack |
| lock_sweep | 0 points | model, model bench | 0 | 0 | 0 | met, no slack |
| spacing_error | at most 3 ps | schematic, mismatch, seed 1, calibrated | 1.90 ps | 2.92 ps, met by seed 1 only | 1.12 ps | 0.08 ps, seed 1 only |
| spacing_error_stretch | at most 1.5 ps | schematic, mismatch, seed 1, calibrated | 1.90 ps | 2.92 ps | 1.12 ps | -1.42 ps, missed |
| skew | at most 2 ps | schematic, star | 0.016 ps | 0.024 ps | 0.014 ps | 1.98 ps |
| skew_double_wire (stretch) | at most 2 ps | schematic, star, wscale 2 | 0.014 ps | 0.019 ps | 0.013 ps | 1.98 ps |
| static_phase_error | at most 4 ps | schematic, lock | 0.48 ps | 0.23 ps | 0.55 ps | 3.45 ps |
| ripple_jitter (-40 / 125 C) | at most 6 ps pp | schematic, ripple | 4.05 / 3.42 ps | 4.67 / 3.90 ps | 3.42 / 3.09 ps | 1.33 ps (22.1%) |
| random_jitter | at most 4 ps rms | estimate, noise | 0.686 ps | 0.533 ps | 0.773 ps | 3.23 ps |
| cold_start | at most 1.5 us | model, model bench | 0.49 us | 0.34 us | 0.59 us | 0.91 us |
| power (tt only) | at most 20 mW | schematic, lock | 4.54 mW | | | 15.5 mW |
| loop_bw_min | at least 30 MHz | model, model bench, transient gain | 43.6 MHz | 23.4 MHz | 68.1 MHz | -6.6 MHz, missed at ss |
| loop_bw_max | at most 120 MHz | model, model bench, transient gain | 79.7 MHz | 51.4 MHz | 108.4 MHz | 11.6 MHz |
| loop_bw_ratio | at most 0.1 | model, model bench, transient gain | 0.029 | 0.019 | 0.041 | 0.059 |
| lock_typical, lock_corners | 1 | schematic, lock (ff: stand-in runs) | 1 | 1 | 1 | met |
| model_agreement | at most 20% | model against schematic, lock | 8.9% | 3.3% | 1.9% | 11.1 points |
| logic_lock | 1 | schematic with the logic, lock | 1 | 1 | 1 | met |
| logic_bench (once) | 0 failures | model around the Verilated logic | 0 failures, 1 listed miss | | | met |
| logic_reset (once) | 0 | Icarus | 0 | | | met |
| flow_violations (once) | 0 | routed logic, flow | 0 | | | met |
| flow_slack_slow (once) | at least 0 ps | routed logic, flow | 82.8 ps | | | 82.8 ps |
| flow_slack_fast (once) | at least 0 ps | routed logic, flow | 23.9 ps | | | 23.9 ps |
| pi_monotonic (project) | 1 | schematic, star | 1 | 1 | 1 | met |
| pi_dnl (project) | at most 0.5 steps | schematic, star | 0.45 steps | 0.26 steps | 0.36 steps | 0.05 steps |

loop_bw_min at ss is missed and stands on the pending list. The spacing row is met by seed 1 at
every corner, with 0.08 ps to spare at ss. On the current circuit other seeds fail the row at
ss, so seed 1 alone is no evidence that the spread of parts meets it, and no 20-seed set has run
on the eight-bit trim (pending list, mismatch_20_seeds). The spacing figures are taken with the
offset calibration, each seed on its own arbiter. Over 20 seeds a corner on the seven-bit trim
(`make mismatch`, commit c8a7684 on 2026-12-23, schematic, runs build/run/mismatch_tt, _ss and
_ff), before the trim gained its eighth bit and so with other draws, the worst spacing was 3.73
ps at tt, 5.41 ps at ss and 2.61 ps at ff (19 seeds: seed 13 failed in the bench's lock search,
and calibrates at 1.13 ps since the search keeps one operating-point fallback; the set has not
run again in full), with 2, 10 and 0 seeds over 3 ps, nearly all at another lane's tap
(doc/notes/mismatch.md). The ripple row is met with less than the 25% margin that the project
asks for at ss and -40 C, so the ripple margin stands on the pending list too. The random jitter
is an estimate, and nearly all of it is the pump's noise on the loop capacitor, taken with no
credit for the loop. The false-lock and sweep rows have no slack by their nature: every band and
every point must pass.

## Plots

![Line tuning at tt](tuning-tt.png)

Lock frequency of each band against vctrl at tt, with the control window shaded (schematic,
line bench of the run above, folders line/tt_temp_-40 and line/tt_temp_125). The bench only
runs at -40 and 125 C. The same plots at ss and ff are in tuning-ss.png and tuning-ff.png.

![Lock transient at tt](lock-tt.png)

Whole transistor loop at tt and 4.8 GHz, with the loop model from the same start (schematic
and model, lock bench of the run above, folder lock/tt/lock).

![Interpolator steps at tt](steps-tt.png)

Lane clock delay and DNL over the 64 codes at tt (schematic, star bench of the run above,
folder star/tt).

Each of these plots is made by its script in doc/plots/ from the run's folders (the script's
first lines give the command), and the run above gave the committed PNGs byte for byte.

![Far-tap phase noise by source at tt](phase-noise.png)

Far-tap phase noise at 4.8 GHz by source at tt (estimate, noise bench run of commit 6a4e31f on
2026-12-23, folder build/run/noise_tt/spec/noise/tt), made by doc/plots/phase_noise.gp.
