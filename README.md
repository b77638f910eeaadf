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

RESULTS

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
