# Corner crossings

The three corners of the configuration pair slow transistors with a low supply, heat and
passives at 1.2, and fast transistors with a high supply, cold and passives at 0.8. The
specification's ranges also allow the crossings of these, and each block's shortest bench was
run once at four of them, outside CI:

| crossing | corner | set with |
|---|---|---|
| slow and cold | ss, 0.665 V, -40 C, passives 1.2 | `--corner ss --at temp=-40` |
| fast and hot at low supply | ff, 0.665 V, 125 C, passives 0.8 | `--corner ff --at temp=125 --at vdd=0.665` |
| slow transistors, low passives | ss, 0.665 V, 125 C, passives 0.8 | `--corner ss --at rscale=0.8 --at cscale=0.8` |
| fast transistors, high passives | ff, 0.735 V, -40 C, passives 1.2 | `--corner ff --at rscale=1.2 --at cscale=1.2` |

Every run is `signoff sim signoff/jesspinedll.toml BENCH --corner X ... -j 1 --out
build/cross/BENCH_CROSSING` on the schematic with wire loads, and `make crossings` repeats them.
The detector and pump bench and the divider and sampler bench ran at commit bb13741 (the cells
before the tap path's rework, which changed no cell that they hold except the monitor load).

## Detector and pump

The pump and detector work at every crossing. The pulses stay inside the 25 to 40 ps window, the
gain has the right sign and the idle source and sink stay matched.

| crossing | pump current | UP pulse | UP/DN mismatch at 0.35 V | static error, worst | gain nonlinearity |
|---|---|---|---|---|---|
| slow and cold | 72.8 uA | 31.9 ps | 0.05% | 0.21 ps | 0.73% |
| fast and hot at low supply | 114.7 uA | 32.7 ps | 0.38% | 0.15 ps | 1.05% |
| slow transistors, low passives | 87.7 uA | 36.2 ps | 0.39% | 0.30 ps | 1.06% |
| fast transistors, high passives | 111.1 uA | 28.3 ps | 0.05% | 0.24 ps | 0.62% |

## Divider and sampler

The divider divides by eight up to 25 GHz at every crossing, and the sampler reads every phase
pattern with full level margin. The window flops' delay is set by an RC against a transistor
edge, so it moves with passives against transistors, and it leaves its 6 to 11 ps design range at
both passive crossings.

| crossing | window delays (low, high) | early/late flip | aperture, least | resolution time constant | all design checks |
|---|---|---|---|---|---|
| slow and cold | 10.0, 10.0 ps | 1.0 ps | 29.3 ps | 6.7 ps | passed |
| fast and hot at low supply | 6.5, 7.0 ps | -0.5 ps | 17.3 ps | 4.5 ps | passed |
| slow transistors, low passives | 5.0, 6.0 ps | 0.0 ps | 29.5 ps | 5.8 ps | window under 6 ps |
| fast transistors, high passives | 11.5, 11.5 ps | 0.0 ps | 14.0 ps | 3.6 ps | window over 11 ps |

A window of 5 ps still holds the loop's nominal static error (0.1 to 1.5 ps), so the lock bit
still asserts, but it leaves less room for static error from mismatch. A window of 11.5 ps lets
the lock bit assert with up to 11.5 ps of error, which does not harm lock but reads lock a little
early. Neither case stops the block, and no row reads the window, so the case stands on the
pending list (`crossing_window_delay`) until the window is set by a delay that tracks the
transistors.

## Line

The line bench ran at the cells after the tap path's rework (commit 4cddf71 and later, which
leave the line and bias as they were). Every range and overlap row holds at every crossing. With
passives against transistors the bench runs both temperature ends, as the rows ask.

| crossing | f_high | f_low | band overlap | CPU |
|---|---|---|---|---|
| slow and cold | 6.68 GHz | 0.87 GHz | 34.4% | 760 s |
| fast and hot at low supply | 8.78 GHz | 1.69 GHz | 35.0% | 524 s |
| slow transistors, low passives, -40 / 125 C | 7.26 / 5.71 GHz | 1.25 / 1.06 GHz | 30.9 / 16.9% | |
| fast transistors, high passives, -40 / 125 C | 10.13 / 8.60 GHz | 1.49 / 1.28 GHz | 42.1 / 36.5% | |

The least margin is the band overlap at ss with passives at 0.8 and 125 C (16.9% against 10%):
the bank's capacitors shrink with cscale while the slow transistors keep each band's tuning range
narrow, so adjacent bands share less of their ranges.

## Interpolator and star

The star bench (the interpolator's shortest bench with its real phases) ran at all four
crossings with the settled step table, each code held for two periods (review R30). Each run
brought the circuit without offsets to its own lock point and took the lane clocks' skew at code 0
and the 64-code step table there. Runs `build/cross/star_NAME` of the branch that carried the
settled table (commit e2d33d4), schematic, at wscale 1.

| crossing | band, lock vctrl | ph0 to ph8 at lock | skew | monotonic | DNL | INL | CPU |
|---|---|---|---|---|---|---|---|
| slow and cold | 0, 0.3023 V | 0.95 ps | 0.0069 ps | 1 | 0.67 steps | 0.88 steps | 29.6 min |
| fast and hot at low supply | 2, 0.2646 V | 1.67 ps | 0.0082 ps | 1 | 0.39 steps | 0.73 steps | 16.6 min |
| slow transistors, low passives | 0, 0.3197 V | -0.53 ps | 0.0104 ps | 1 | 0.26 steps | 0.26 steps | 16.3 min |
| fast transistors, high passives | 3, 0.3904 V | 1.08 ps | 0.0060 ps | 1 | 0.33 steps | 0.56 steps | 26.8 min |

The skew holds everywhere, and the table is monotonic at every crossing. DNL misses the project's
half step at ss and -40 C only, where the smallest step reads 1.07 ps against 3.26 ps. The cold
slow corner slows the mixing node's edge most against the 26 ps phase spacing, so the step into
the next phase is compressed there. That case stands on the pending list
(`crossing_pi_dnl`) with its figure.

The earlier runs at two crossings, with each code held for one period, read the steps into codes
16, 32, 48 and 0 short or negative (DNL 3.42 and 1.20 steps). That was the bench's timing, not
the cell: the first edge after a code change had not settled (doc/notes/phase-interpolator.md).
