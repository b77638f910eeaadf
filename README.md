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
and ideal scaled passives. Nothing is drawn yet, and no figure comes from the loop model, which
is not built yet. CI's `signoff run` measures the same rows at tt, ss and ff (with the range
rows at -40 and 125 C at each corner) and prints its own table.

| row | limit | figure | run |
|---|---|---|---|
| lock_typical | 1 | 1 (locked) | lock bench, tt, 25 C, 4.8 GHz, band 3, from 30.4 ps of error (`make lock`) |
| static_phase_error | 4 ps | 0.03 ps at tt | the same lock run |
| power | 20 mW | 3.8 mW at tt | the same lock run |
| range_high | 4.8 GHz | 8.41 GHz at tt 25 C, 6.52 at ss 125 C, 10.27 at ff -40 C | line bench, `bench/line.sh` |
| range_low | 2.4 GHz | 1.14 GHz at tt 25 C, 0.89 at ss 125 C, 1.54 at ff -40 C | line bench |
| band_overlap | 10% | 64% at tt 25 C, 47% at ss 125 C, 76% at ff -40 C | line bench |
| lock_corners | 1 at every corner | 1 at tt, ss and ff in CI | lock bench at each corner, run by `signoff run` |

In the typical lock run the ph7 to ph0 spacing at the far tap came out at 25.77 ps against a
nominal 26.04 ps, and the eight adjacent spacings lay between 25.61 and 26.39 ps. The rows for
spacing, skew, ripple and random jitter, the model's rows, the logic's rows and the flow's rows
have no bench yet and stand on the pending list, `signoff/pending`, with the interpolator and
the four planted faults.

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
