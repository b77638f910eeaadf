# Supply ripple: added jitter with vctrl held

## Bench

The `ripple` bench measures the jitter that a 20 mV peak-to-peak, 100 MHz ripple on vdd adds at
every tap phase at 4.8 GHz. It runs the star deck's circuit (receiver, line, the spine with all
four taps, the interpolators' input stages on every tap phase, the detector, the idle pump and
the bias) with vctrl held at the lock point. You run it at one corner with:

```
signoff sim signoff/jesspinedll.toml ripple --corner tt --out build/run/ripple_tt
```

The bench finds its own lock point first. It reuses the star bench's band search and light lock
search (to 0.5 ps of residual), which it reads from bench/star.sh at run time. The held deck
(bench/ripple.sp) then runs twice at the same point, once with a clean supply and once with the
ripple, with a largest step of 1/200 of the period. Each run settles for 2 ns and measures over
20 ns, which is two ripple periods.

## Supply

The IP's vdd pins are fed through 0.2 ohm and 100 pH from the source, with 500 pF of on-die
decoupling at the pins. The network resonates near 710 MHz with a Q of about 2, so the ripple
reaches the pins with about 2% of gain. The source amplitude is set for 20 mV peak-to-peak at
the pins, and the bench fails unless the measured pins ripple lies within 2 mV of that. The
forwarded clock has its own clean supply and keeps its 100 ohm source and pad.

## Figure

Every edge of every tap phase is paired with its own input cycle by `meas delay` (through earlier
far-tap phases where a hop would exceed a period). A phase's added jitter is the peak-to-peak of
its delay from its input edge in the rippled run, less the same figure in the clean run. The
worst over all 32 phases is `jitter_pp_ps` (limit 6 ps). The log names the worst phase and the
pins ripple of both runs.

| corner | jitter_pp_ps | worst phase | pins pp | CPU | run folder |
|---|---|---|---|---|---|
| tt | no figure yet | | | | `build/run/ripple_tt` |
| ss | not run | | | | |
| ff | not run | | | | |

At tt the lock search took 4 band runs and 2 light runs (13 s and 50 s of analysis each) and
locked band 1 at vctrl 0.296783 V with 0.25 ps of residual. A first tt run was stopped because
the supply source's sine had no offset, which took vdd to zero in the transient. A 600 ps trial
of the corrected deck at band 1 and vctrl 0.299 V held the pins at 0.699 to 0.700 V (0.95 mV pp
from the IP's own current, at the start of the ripple's cycle) and took 37.5 s of analysis. The
corrected tt run had not finished when this note was written, so the row has no figure yet and
nothing is known about whether it passes.

## Cost

Each held run is 22.4 ns at 200 points a cycle. At the trial's pace (37.5 s for 600 ps) it
takes about 23 minutes of CPU, and the bench as a whole about 50 minutes a corner.
That is well above the 6 minute aim. A shorter way would compare the rippled run with the clean
lock run's steady delay of each phase, which saves the clean held run, or run the two held runs
on the light set with one tap's worth of phases written.
