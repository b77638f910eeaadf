# Far-tap random-jitter estimate

The `noise` bench gives the random jitter that the line, the spine and vctrl add at the far tap
(row random_jitter, figure `noise.rj_rms_ps`, limit 4 ps rms from 1 to 100 MHz). ngspice has no
periodic noise analysis and its devices are silent in a transient, so the figure is an estimate.
It is built from three parts, all taken in one run at the corner's own lock point: the impulse
sensitivity of the ph8 edge at the tap to charge kicks in one transient, the noise of every traced
device along the trajectory of a locked cycle, and the noise of vctrl through its transfer. You
run it at one corner with:

```
signoff sim signoff/jesspinedll.toml noise --corner tt --out build/run/noise_tt
```

## Operating point

The bench chooses the band as the calibration does, with vctrl at the hold level (0.56 vdd), and
then searches vctrl with secant steps until the span from ph0 at the far tap to ph8 at the
replica tap is one period within 0.3 ps. The search starts at the hold level in the chosen band,
which the band search has already run on the same deck, so it takes that run's span and its
first new run is the first secant step. vctrl is held by a stiff source in every run. The idle
pump leaks 15 to 23 nA, which pulls a free loop capacitor far from the level within a run, so the
node must not be left to the pump. The deck holds the far-tap circuit: the receiver, the line with
its dummy stage, the ph0 and ph8 drivers with their branches and dummy branches, the detector and
sampler inputs as monitor loads, the interpolator input stages, the bias and the idle pump.

## Sensitivities

The last whole cycle of the final lock run is the traced cycle. It has the same band, vctrl and
circuit as the kick run, so the kicks and the bias points are placed from it. Each kicked node's
edges are found there (the 20% to 80% swing, widened by half its width on either side), and the
kicks are spread evenly across each window, 4 ps wide at least.

| node | kicks | edges |
|---|---|---|
| `xline.xstage4.mid_p` | 3 an edge and 2 between them | both |
| `xline.xstage4.xfirst.tune_n_p`, `tune_p_p` | 2 an edge, placed on the output's edges | both |
| `xrx.mid_n`, `ck_p` | 2 an edge | both |
| `xdrv8.sense_b`, `first`, `second`, `sp8` | 2 | the edge that carries ph8 rising |
| `xbr8r.restore`, `rep8` | 2 | the edge that carries ph8 rising |
| `vbn`, `vbp` | 2 across the cycle, summed over 3 cycles | none |

Every kick is 0.2 fC. It has its own input cycles (two, or three for the bias lines), and a free
edge on either side of them. Each kick gives two shifts, one of the rising and one of the falling
edges at the tap. Each is the sum over the kick's cycles against the line through the two free
edges, which takes out the slow settling of the falling edges (up to 0.3 ps over the run). An
edge is counted in the input cycle that it follows. The sensitivity of a node between its kicks is linear, and zero outside
the edge windows of a node that has no kick between its edges.

The run checks itself. The reference (input cycles 16 to 18) ends before the first kick. The free
edge after each kick must lie within 0.25 ps of the drift that the free edges before it set, or
the run fails, because a kick that never returns (a charge kick on an integrating node) leaves a
lasting step. The largest such distance is logged as the run's spread: 0.03 to 0.15 ps, the
time-step noise of edges found on a 1/200-period step. The first kick of mid_p's rising edge is
repeated at three times its charge (0.6 fC) and then at half of that, a linearity twin whose
full shift must be five times the run's spread or more, and whose half must read 0.4 to 0.6 of
it. The run fails when the twin cannot be checked or reads outside that window. The unit test of
the tool fails a kick that does not return (`tests/cases/meas/rjitter_no_return.txt`).

## Device noise along the trajectory

Every traced device is simulated alone in a `.noise` run (without KLU), with its four terminals
held at the voltages that the traced cycle gives them at each point, and its drain current noise
taken out through a unit transresistance. The points are 16 across the cycle and 9 across each
edge of the node that the device drives, about 34 a device. The models' own flicker noise comes
with the bias of that instant, so a device that conducts only during its edge carries its
flicker noise only there.

| group | devices | copies |
|---|---|---|
| stage | the p side of stage 4's first half: both drivers, both keepers, both tuning pass devices, and the band switch that is on | 18 halves, and the n side through symmetry |
| receiver | the ckin_p input inverter, the aligning pair's mid_n side and the ck_p output inverter | 1, and the other side through symmetry |
| driver | the ph8 driver's sense_b, first, second and output inverters | 1 |
| branch | the replica branch's restoring inverter and output inverter | 1 |

The n side of a differential stage does what the p side did half a period earlier, so its effect
on a rising edge at the tap is the p side's effect on a falling edge. A mirrored device therefore
adds the p side's rising-edge and falling-edge terms. A device's noise current flows between its
drain and source nodes, so its sensitivity is that of its source node less that of its drain
node. The band switch's current goes to its plate, which is not kicked; it is taken as if it
reached the output, which bounds it.

## Combination

Each density is split into its white floor (the density at 10 GHz) and the rest, taken as
flicker. For noise slow against the 208 ps period, a cycle's edge shift is the integral over the
cycle of the sensitivity times the instantaneous noise current, so the flicker part of a device
adds coherently over the cycle, with the sign of its drain-source voltage. White noise is not
slow: each cycle's shift from it is independent, so it adds in power over the cycle and folds
into the band. For a device with sensitivity g(t) (s/C), the one-sided jitter density is

    S(f) = copies x [ ( integral of g(t) sqrt(S_flicker(t, f)) dt )^2 + T integral of g(t)^2 S_white(t) dt ]

with T the period, and the mirrored term added for a mirrored device. Noise in the band is
slow against the bias lines' 0.3 ns settling, so each line takes T times its mean sensitivity
times the current noise at the node (`.noise` of the bias alone at the lock level). vbn and vbp are added in
amplitude, because the common control current moves both.

vctrl is an integrating node, so it leaves the kick run. Its current noise is taken from a
`.noise` run of the pump and the bias at the lock level, with the pump idle and with both
switches on. The pump is taken to be on for 40 ps each cycle (the top of the pump bench's pulse
window) and idle for the rest, in the same way as a device's points. The current gives a voltage
of i_n / (2 pi f C) on the 0.2 pF loop capacitor, which moves the tap by the delay's slope against
vctrl. The slope is measured at the end of the kick run, from a 5 mV step of the held vctrl.

The jitter density of each group is integrated from 1 to 100 MHz, and the phase noise at 4.8 GHz
is L(f) = 2 pi^2 f0^2 S(f). No credit is taken for the loop, which removes the line's and
vctrl's noise below its 30 to 120 MHz bandwidth, so the figure is conservative where vctrl
dominates.

## Results

Every figure below is an estimate from the schematic, from the bench runs of 2026-12-23 (started
00:30 UTC) on the tree committed as 6a4e31f, run folders `build/run/noise_CORNER/spec/noise/CORNER`.
The shares are of the variance.

| corner | rj_rms_ps | lock point | stage | receiver | driver | branch | bias | vctrl | flicker | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.685 | band 1, 0.2996 V | 0.61% | 0.01% | 0.04% | 0.02% | 0.23% | 99.08% | 18.8% | 8.0 min |
| ss | 0.530 | band 0, 0.3758 V | 1.81% | 0.05% | 0.13% | 0.11% | 1.13% | 96.78% | 19.3% | 7.5 min |
| ff | 0.770 | band 5, 0.3965 V | 0.42% | 0.01% | 0.01% | 0.01% | 0.03% | 99.53% | 10.8% | 8.2 min |

| corner | delay slope on vctrl | linearity twin | run's spread, rise / fall | kick run |
|---|---|---|---|---|
| tt | -405 ps/V | 0.467 | 0.054 / 0.030 ps | 406 s |
| ss | -448 ps/V | 0.475 | 0.153 / 0.033 ps | 375 s |
| ff | -235 ps/V | 0.536 | 0.093 / 0.060 ps | 415 s |

vctrl sets the figure at every corner: the pump's current noise during its 40 ps pulse, integrated
on the loop capacitor, falls as 1/f^2 from 1 MHz, where the loop would in fact remove it. At tt the
stage gives 0.05 ps rms, the receiver, driver and branch together 0.02 ps, and the bias lines
0.03 ps.
The CPU time is the whole bench (band search, lock search, kick run and both `.noise` runs) from
`times`, with three corners running at once on the 8-core machine beside other work.

The trajectory weighting was compared with a device held at mid-edge. The stage's pull-down on
the kicked output (`stage_down`, nmos_slvt, 6 fins) was run alone with `.noise` at the traced
cycle's mid-edge point, where mid_p crosses mid-supply falling. At tt it gives 15.3, 6.3 and
4.5 pA/rtHz at 1, 10 and 100 MHz (11.6, 5.3, 4.2 at ss and 20.3, 7.7, 4.9 at ff), close to the
single slvt device at mid-edge of review R43 (19.5, 7.5 and 4.85). Weighted by the size of the
output's sensitivity over the traced cycle, the same device gives 2.19, 2.08 and 2.07 pA/rtHz
(2.18, 2.04, 2.02 at ss and 2.52, 2.30, 2.26 at ff). The weighted figure is lower and flatter,
because the output's sensitivity also spans its rising edge and the edge's tails, where the
pull-down is off or in triode. The pull-up (`stage_up`) gives 12.4, 5.1 and 3.6 pA/rtHz at its
own mid-edge and 5.9, 2.9 and 2.4 weighted. The first landing's held points gave a flat 4.12
pA/rtHz for the whole stage, with no flicker.

![Far-tap phase noise by source](../phase-noise.png)

The plot is made from a bench run's `phase_noise.txt` by doc/plots/phase_noise.gp. The PNG was made from the tt run above:

```
gnuplot -e "run='build/run/noise_tt/spec/noise/tt'; corner='tt'; out='doc/phase-noise.png'" doc/plots/phase_noise.gp
```

## Limits of the estimate

- One stage half stands for the 18 halves up to ph8, the ph8 chain for the far tap's own lane
  branch, and the p side for the n side. The driver's and the branch's falling edges are not
  kicked, so their devices' noise there counts for nothing.
- The resistors of the branches, the source impedance and the supply are not counted as noise.
- Each kick's shift carries the run's spread (a few tens of fs) of time-step noise, which is
  10 to 20% of a stage kick's shift.
- rep8's own kicks are short of linear at ss (0.2 fC already reads about 20% low), which
  understates the branch's small share there.
- The loop's suppression of vctrl noise below its bandwidth is not credited.

## History

The first landing held the clock at dc for five bias points and kicked vctrl through a 10 Mohm
hold. The idle pump's leakage moved vctrl far from its set level (0.2998 V at tt for 0.44978 V
set), the ss search never locked, and each vctrl kick left a 1 mV step for 2 us that every later
kick read, so the half-charge check read 1.0006 and 1.0019. The held bias points had every
switching device resolved (8 to 72 nA against about 190 uA at the edge), so the stage's flicker
noise was missing. Both causes were in the bench, not in the design, and the method above
replaces it.

Four trials of the method came before the landed bench. The first counted each kick's edges
from the edge before its own input edge, which misses the edge that the kick's own cycle launches,
since that edge reaches the tap after the next input edge. It also measured every kick against
a reference taken early in the run, and at tt its return check failed by 0.5 ps because the
falling edges settle slowly from the operating point. The kicks were then given free edges on
either side and a baseline through them. The second trial still started the kicks at cycle 10,
where the falling edges drift by tens of fs a cycle, and its 0.05 ps return tolerance sat inside
the edges' time-step noise (up to 0.15 ps at ss), so the kicks now start at cycle 20 and a kick
fails to return only with a lasting step over 0.25 ps. In the third trial no twin could be
checked at ff, because 0.2 fC kicks shift the tap by less than ten times that noise. In the
fourth, a twin on rep8 at three times the charge read 0.73 of its full kick at ss, because rep8
is short of linear there even at 0.2 fC (0.2, 0.3 and 0.6 fC gave 1.67, 2.20 and 3.02 ps). The
twin now sits on the stage's own output (mid_p's rising edge) at three times the charge.
