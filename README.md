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
ckin --> RX --> S0 --ph0--> S1 ... S8 --ph8--> S9 (dummy load)       S: starved differential stage
                 |  ^ vbn vbp, band[3:0]
                 |  |
                 | BIAS <-- vctrl <-- CP <-- PFD <-- ph0 at the far tap (its own lane branch)
                 |   ^        |         ^  ^     <-- ph8 after the replica branch
                 |   hold   Cloop       |  en (taken on ph4)
                 |
                 +--> DIV8 --> clk_lg --> SAMPLE (transistor flops) --> s0..s8, el, win_lo, win_hi

ph0..ph7 --> DRV --> four branches (60 ohm, 25 fF, five RC sections) --> tap: restoring inverters
ph8      --> DRV --> replica branch + three dummy branches, loaded like the taps
```

## Results

Every figure below is a schematic figure from ngspice on the ASAP7 kit's models, with wire loads
and ideal scaled passives, from the `signoff run` of CI on 2026-12-20 (benches `line` and
`lock`, run folders under `build/signoff/jesspinedll/spec/`). Nothing is drawn yet, and no
figure comes from the loop model, which is not built yet.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| lock_typical, lock_corners | 1 | 1 | 1 | 1 |
| static_phase_error | 4 ps | 0.039 ps | 0.005 ps | 0.098 ps |
| power (tt only) | 20 mW | 3.82 mW | 3.62 mW | 4.00 mW |
| range_high, -40 / 125 C | 4.8 GHz | 8.50 / 8.30 GHz | 6.88 / 6.51 GHz | 10.27 / 10.14 GHz |
| range_low, -40 / 125 C | 2.4 GHz | 1.10 / 1.21 GHz | 0.81 / 0.89 GHz | 1.54 / 1.73 GHz |
| band_overlap, -40 / 125 C | 10% | 67 / 62% | 55 / 47% | 76 / 73% |

The lock runs start from the band that each finds for itself (band 3 at tt, 1 at ss, 6 at ff)
with vctrl preset away from lock, 30.4 ps at tt, 88.2 ps at ss and 28.9 ps at ff, and judge
the last 20 of 130 input cycles at 4.8 GHz. The whole CI run took 51 minutes on 8 cores, most of
it in the lock runs of the whole transistor loop. In the typical run the ph7 to ph0 spacing at the far tap came out at
25.78 ps against a nominal 26.04 ps. The rows for spacing, skew, ripple and random jitter, the
model's rows, the logic's rows and the flow's rows have no bench yet and stand on the pending
list, `signoff/pending`, with the interpolator and the four planted faults.

## Using it

You need the ASAP7 kit under `PDK_ROOT`, ngspice 45 with OSDI, g++ and make, and the sign-off
tool `signoff`, which the project does not contain but needs: `signoff run` judges every row of
the specification against the locked limits in `signoff/jesspinedll.limits.toml`. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed stands on the pending list, `signoff/pending`.

Run the main job, the typical lock bench, which finds its band, closes the loop on transistors
at 4.8 GHz and prints its figures:

    make lock

Run the tests, which build the measurement tool, run its unit tests, run `signoff run` on
`signoff/jesspinedll.toml` and print the pending list:

    make test

`make lock CORNER=ss` and `make line CORNER=ff` run one bench at another corner. Runs of your
own go to `build/run/`.
