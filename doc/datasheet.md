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
| 1 | BAND | [3:0] | read and write | a write sets the forced band, a read returns the band in use |
| 2 | STATUS | [0] lock, [1] lol, [2] cal_fail, [4:3] searches, [5] clock_lost | read only | calibration state |
| 3 to 6 | LANE0 to LANE3 | [5:0] code | read and write | phase [5:3] and step [2:0] of each lane's interpolator |

## Start-up and calibration

1. Assert rst_n. The line is held at its minimum delay in band 0.
2. Write 1 to CTRL. A binary band search runs with vctrl at the hold level.
3. The loop then takes over, and lock is asserted after 16 good sampler reads in a row. Poll
   STATUS until lock reads 1. The model gives a cold start of 0.18 us at 2.4 GHz.
4. Write the lane codes whenever you need to.

After lock, 64 reads in a row outside the window clear lock, assert lol and start a new search
by themselves. If cal_fail is set with clock_lost at 0, three searches failed: write 3 to CTRL
to try again. If clock_lost is set, clk_lg has stopped, and you must restore the input clock
before a restart. The calibration logic's user guide gives the timing in full.

## Operating range

| quantity | range |
|---|---|
| input frequency | 2.4 to 4.8 GHz |
| supply | 0.665 to 0.735 V |
| temperature | -40 to 125 C |
| pump control window (vctrl) | 0.25 to 0.45 V |
| tap loads | every tap phase carries the interpolator input stage (dll_pi_load), the far tap also the detector and sampler inputs, the other taps dummy copies of them |

## Lane interpolator codes

Each code moves the lane clock by a 64th of the period (3.26 ps at 4.8 GHz). Code bits [5:3]
choose the pair of adjacent phases and bits [2:0] the step between them. Code 63 wraps to 0.

## Results

Every figure is from the clean-clone CI run of commit eca69cb (SIGNOFF OPEN), run folders
spec/BENCH/CORNER. The line rows give -40 / 125 C. Margin is the distance to the limit, negative
where the row is missed.

| row | limit | source | tt | ss | ff |
|---|---|---|---|---|---|
| range_high (-40 / 125 C) | at least 4.8 GHz | schematic, line | 8.66 / 7.11 GHz | 6.68 / 5.35 GHz | 11.13 / 9.13 GHz |
| range_low (-40 / 125 C) | at most 2.4 GHz | schematic, line | 1.35 / 1.15 GHz | 0.87 / 0.74 GHz | 2.14 / 1.83 GHz |
| band_overlap (-40 / 125 C) | at least 10% | schematic, line | 37.0 / 31.1% | 34.4 / 23.7% | 43.2 / 37.2% |
| false_lock_rejected | 16 bands | model, lock | 16 | 16 | 16 |
| lock_sweep | 0 points | model, lock | 0 | 0 | 0 |
| spacing_error | at most 3 ps | schematic, mismatch | 9.89 ps, missed by 6.89 | 6.61 ps, missed by 3.61 | 4.71 ps, missed by 1.71 |
| spacing_error_stretch | at most 1.5 ps | schematic, mismatch | 9.89 ps, missed | 6.61 ps, missed | 4.71 ps, missed |
| skew | at most 2 ps | schematic, star | 0.0066 ps | 0.0094 ps | 0.0049 ps |
| skew_double_wire (stretch) | at most 2 ps | schematic, star, wscale 2 | 0.0054 ps | 0.0074 ps | 0.0043 ps |
| static_phase_error | at most 4 ps | schematic, lock | 0.20 ps | 0.46 ps | 0.31 ps |
| ripple_jitter | at most 6 ps | schematic, ripple | pending | pending | pending |
| random_jitter | at most 4 ps | estimate, noise | pending | pending | pending |
| cold_start | at most 1.5 us | model, lock | 0.18 us | 0.18 us | 0.18 us |
| power (tt only) | at most 20 mW | schematic, lock | 4.46 mW | | |
| loop_bw_min | at least 30 MHz | model, lock | 51.2 MHz | 27.8 MHz, missed by 2.2 | 88.4 MHz |
| loop_bw_max | at most 120 MHz | model, lock | 65.1 MHz | 46.3 MHz | 103.0 MHz |
| loop_bw_ratio | at most 0.1 | model, lock | 0.025 | 0.019 | 0.041 |
| lock_typical, lock_corners | 1 | schematic, lock (ff: stand-in runs) | 1 | 1 | 1 |
| model_agreement | at most 20% | model against schematic, lock | 5.6% | 4.7% | 9.4% |
| logic_lock | 1 | schematic with the logic, lock | 1 | 1 | 1 |
| logic_bench (tt only) | 0 failures | model around the Verilated logic | 0 | | |
| logic_reset (tt only) | 0 | Icarus | 0 | | |
| flow_violations | 0 | routed logic, flow | pending | | |
| flow_slack_slow | at least 0 ps | routed logic, flow | pending | | |
| flow_slack_fast | at least 0 ps | routed logic, flow | pending | | |
| pi_monotonic (project) | 1 | schematic, star | 1 | 1 | 1 |
| pi_dnl (project) | at most 0.5 steps | schematic, star | 0.49 steps | 0.25 steps | 0.36 steps |

Note that spacing_error and loop_bw_min at ss are missed and stand on the pending list.

## Plots

![Line tuning at tt](tuning-tt.png)

Lock frequency of each band against vctrl at tt, with the control window shaded (schematic,
line bench of the clean-clone CI run of commit eca69cb, folders line/tt_temp_-40 and
line/tt_temp_125). The bench only runs at -40 and 125 C. The same plots at ss and ff are in
tuning-ss.png and tuning-ff.png.

![Lock transient at tt](lock-tt.png)

Whole transistor loop at tt and 4.8 GHz, with the loop model from the same start (schematic
and model, lock bench of the same run, folder lock/tt/lock).

![Interpolator steps at tt](steps-tt.png)

Lane clock delay and DNL over the 64 codes at tt (schematic, star bench of the same run,
folder star/tt).

Phase noise by source: pending (phase-noise.png).
