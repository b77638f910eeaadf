# Star, interpolator and mismatch benches

The three benches share one circuit deck, `bench/star.sp`, and one driver, `bench/star.sh`, which
takes the mode `star`, `pi` or `mismatch`. The deck holds dll_core with hold released, the
detector enabled and the divider out of reset, and a dll_pi into a lane_clock at each of the four
taps. The forwarded clock enters through 100 ohm and the pad capacitance with the smooth edges of
the lock bench. vctrl is held by a source at `vctrl_level`, the band bits come from sources
through the logic's 1 kohm, and the LANE codes come from sources as a register would drive them.
For each run the driver writes only `star.inc` in the run's folder: the seed option, the corner
header, the netlists and a few `.param` lines.

You run a bench at one corner through signoff, for example

    make star CORNER=ss
    make star CORNER=tt WSCALE=2
    make pi CORNER=ff
    make mismatch-short CORNER=tt

and the 20-seed mismatch run at tt, ss and ff with `make mismatch JOBS=2`.

## Lock point

Every run is brought to its lock point on transistors, with the detector and the pump in it.

1. The band is chosen as the calibration chooses it: a binary search keeps the slowest band whose
   far-tap span (tap0 to rep8) at the hold level, 0.56 vdd, is still short of the period. A band
   whose phases lose their cycles is too slow. These runs are short (two warm-up cycles and the
   span over the next two).
2. vctrl is then moved to the point where the pump's mean current into the held vctrl node is
   zero. The current is the mean of the holding source's current over two whole input cycles,
   after four warm-up cycles. The search takes secant steps until two runs bracket zero and then
   uses the Illinois form of regula falsi, between 0.15 and 0.55 V (the pump table's range), since
   the loop's own vctrl can leave the control window of 0.25 to 0.45 V. A lock point outside the
   window is logged.
3. The search stops when the residual current stands for less than 0.1 ps of static error. The
   residual is converted through the measured slope of the far-tap span against the pump
   current, taken from the last two runs that lie at least 1 ps of span apart.

The zero-current point includes that run's own detector and pump offsets, so no static error is
assumed. The log gives, for every run, vctrl, the pump current, the far-tap span, the ph0 to ph8
error (ph8 of one cycle less ph0 of the next) and the residual in ps.

The pump's current through the ideal holding source rings from one time point to the next under
trap, by up to 24 uA at tt. A mean whose window is cut between samples picks up part of one step
of that ringing, which is up to 0.1 uA (0.3 ps of error) over two cycles. `meas mean --snap`
moves the window's ends to the nearest time points, where the trapezoid rule gives exactly the
charge that the simulator integrated.

## Figures

| bench | figure | measured |
|---|---|---|
| star | `skew_ps` | worst spread of the four lane clocks' edges within one input cycle, rising and falling edges, over the two measured cycles of the nominal lock run, every lane at code 0 |
| pi | `step_max_ps`, `step_min_ps`, `dnl_steps`, `inl_steps`, `monotonic` | 64 steps of the interpolators, in units of period/64 |
| mismatch | `spacing_err_ps`, `seeds` | worst of the 32 adjacent spacings (eight at each tap, ph7 to the next ph0 included) against period/8, over all seeds |

The star bench also logs the skew of every tap phase across the four taps. Each edge is chained
from its own input edge, through the far tap's ph0 (and ph4 for ph5 to ph7).

In the pi bench, after the nominal lock, one further run at the lock point steps every lane
through 17 codes, one period a code. Lane L counts from code 16 L to 16 L + 16, and lane 3 ends on
code 0, so the 64 steps, the wrap from code 63 to code 0 included, are each taken within one
lane. Each lane's codes change at the lane's own time, a quarter period before its first code's
phase reaches the lane's tap, so that the selected phases reach the interpolator a quarter to a
half period after every change, and the output edge comes before the next change while the
delay from tap to lane clock stays under half a period. `meas steps` takes each code's delay
from its input edge and unwraps it from the code before.

In the mismatch bench every transistor instance of every cell, of the core and line and of the
lane loads gets `delvtrand={agauss(0,0.01,1)}` (`bench/draws.sh`), and the bench stops unless
every transistor line got its draw. Seeds 1 to SEEDS each start from the nominal lock point and
slopes and are brought to their own lock point in the nominal band. CI runs one seed (SEEDS=1).

## Time step

A hundred and twentieth of the period is the largest step. One band run at tt (band 2, hold
level) was run at a 90th, 120th and 240th of the period and with gear at a 60th and a 120th. These
development runs used a simple stand-in for dll_pi, before the interpolator was merged (folder
`build/star/stepchk`). Against the 240th, the 120th moved the far-tap spacings by 0.05 ps or less
and the absolute edge times by 0.19 ps (tap0) to 0.35 ps (tc7, about 400 ps after its input
edge). The 90th moved the spacings by up to 0.14 ps and the edges by twice as much as the 120th,
and gear at a 60th moved the edges by 3.4 ps. The edge times therefore stay about 0.2 to 0.35 ps
from the finer step, which is more than the 0.1 ps that was aimed at, and a 240th would have
doubled the time of every run. The skews and spacings are differences of like edges and move far
less. A sixtieth with trap collapsed its step at tt (at the receiver and at a phase driver), so
the driver retries a collapsed run with a 180th and then a 240th.

## Runs

Every figure below comes from the schematic with wire loads, through `signoff sim
signoff/jesspinedll.toml BENCH --corner X --out build/star/BENCH_X`. A signoff run of the star bench
also runs the doubled-wire case (`wscale=2`) of its stretch row. CPU times are the bench's own,
from its log, with other jobs sharing the machine.

### star

| corner | wscale | band | lock vctrl | residual | far-tap error | skew_ps | lock runs | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 1 | 0.2935 V | -0.009 uA (-0.03 ps) | 1.51 ps | 0.0097 | 3 | 11.1 min |
| tt | 2 | 1 | 0.3599 V | -0.0004 uA (0.00 ps) | 0.84 ps | 0.0080 | 3 | 10.6 min |
| ss | 1 | 0 | 0.3794 V | 0.015 uA (0.06 ps) | -2.53 ps | 0.0147 | 8 | 17.6 min |
| ss | 2 | 0 | not found | | | no figure | 2 | |
| ff | 1 | 5 | 0.3947 V | 0.037 uA (0.07 ps) | -0.04 ps | 0.0074 | 3 | 11.3 min |
| ff | 2 | 4 | 0.3439 V | 0.0001 uA (0.00 ps) | -0.29 ps | 0.0059 | 3 | 10.7 min |

The far-tap error is ph8 of one cycle less ph0 of the next at the lock point. The skew of every
tap phase across the four taps was 0.0025 ps or less in every run. The four taps are identical
and their supplies ideal, so these skews show only the difference of load between the far tap
(detector and sampler) and the dummy monitors at the other taps. Skew from mismatch is not in
this bench.

At ss with doubled wire loads the first run gave no figure. Band 0 spanned 229.6 ps at 0.45 V,
21 ps over the period, and the search then stopped at the control window's fast end (run folder
`build/star/star_ss/spec/star/ss_wscale_2`). The search now follows vctrl up to 0.55 V and logs a
lock point outside the window. That case was not run again.

### pi

| corner | band | lock vctrl | step_max_ps | step_min_ps | dnl_steps | inl_steps | monotonic | CPU | run folder |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.2935 V | 3.6804 | 2.5542 | 0.2154 | 0.6044 | 1 | 16.5 min | `build/star/pi_tt` |
| ss, first | 0 | 0.3794 V | 13.7272 | -7.0265 | 3.2170 | 3.2946 | 0 | 25.8 min | `build/star/pi_ss_first` |
| ss | 0 | 0.3794 V | 4.8944 | 2.7293 | 0.5036 | 0.7085 | 1 | 19.4 min | `build/star/pi_ss` |
| ff, first | 5 | 0.3947 V | no figure | | | | | | `build/star/pi_ff_first` |
| ff | | no figure | | | | | | | `build/star/pi_ff` |

At ss the largest step is the wrap from code 63 to code 0 (4.89 ps, 0.50 steps over), and the
steps from codes 15 to 16 and 47 to 48 read 4.14 and 4.29 ps. The loop locks ss 2.53 ps short,
which lengthens the spacing from ph7 to the next ph0 that lane 3 crosses, so the wrap step
carries part of the static phase error. pi_dnl is missed at ss by 0.004 steps.

At ff the first run locked in band 5 at 0.3947 V, but the operating point of its stepping run,
with lanes 1 to 3 starting at codes 16, 32 and 48, failed after gmin and source stepping. The
deck now starts every lane at code 0, as in the lock runs whose operating point converged, and
moves lane L to code 16 L two holds before its first step. The next ff run used the reworked
interpolator, and the operating point of its first band run failed the same way, with ngspice
naming singular internal nodes of MOS capacitors in the drivers, the sampler and the
interpolator's mixing node. More gmin and source steps, a smaller rshunt, a larger gmin and
SPARSE in place of KLU did not help, while the same deck converges at tt. That case is open.

The tt run and the first ss run changed each lane's codes three eighths of a period before the
output edge of its first code. At ss the interpolator's delay from tap to lane clock is 77 ps
(57 ps at tt), so the phases selected at the eighth code of every lane reached the interpolator
only 27 ps after the change, before the selectors had settled. Every lane read -7.0 ps for its
eighth step and +13.3 to +13.7 ps for its ninth, while its other steps lay between 2.9 and 3.7 ps.
The bench now changes the codes a quarter period before the first code's phase reaches the tap,
which gives the selectors 52 ps or more, and the later ss and ff runs use it. At tt the earlier
timing gave the selectors 47 ps, and its steps show no such pair.

At tt the pump's mean current over the stepping run was 0.23 uA against -0.009 uA at the lock
point, which stands for about 0.75 ps of far-tap error, so the far tap's phases moved while the
codes stepped. Lane 0's sixteen steps also add up to 49.7 ps, against 52.6 and 52.3 ps for lanes
1 and 2, whose taps carry no detector. This is why inl_steps is 0.6 steps while every single step
stays within 0.22 steps. The cause was not isolated. Lane 0 sits on the far tap, and a tap's load
that follows the selected code (through the input inverter's gate-to-drain capacitance, with the
selector leaves behind it on or off) is one candidate.

Every figure in this note comes from the first interpolator (`spice/dll_pi.sp` as first merged). The cell
was reworked on its own branch while the runs went on and was merged after them, so the figures
here need to be made again with the cell now in `spice/`.

### mismatch

See the mismatch note for the seeds.

## CPU time

The CPU time of each run is taken from the bench's own log (the shell's time of its
simulations and measurements). Other jobs shared the machine's cores, and a lock run took 95 to
140 s here, against 55 s for the same band run on a quieter machine.

| bench | aim a corner | tt | ss | ff |
|---|---|---|---|---|
| star | 6 min | 11.1 min, and 10.6 min with doubled wire | 17.6 min | 11.3 min, and 10.7 min with doubled wire |
| pi | 6 min | 16.5 min | 19.4 min, and 25.8 min for the first run | no figure |
| mismatch, one seed | 10 min | 20.6 min | not run | stopped |

Every aim is missed. A bench spends four or five band runs (about a minute each) and three to
eight lock runs (1.5 to 2.3 minutes each) on its nominal lock point before it measures, and ss
takes eight lock runs because its pump current bends sharply near lock. The interpolator's
stepping run adds about six minutes, and each mismatch seed three to five lock runs more. A
signoff run of the star bench also makes the doubled-wire case, which doubles its time. Since the
star and pi benches reach the same nominal lock point, one bench that printed the figures of
both would save a whole lock search a corner.

## Since these runs

The star bench now takes the step table at its own lock point after the skew, and the
interpolator's rows read the star bench's figures, so that one lock search a corner serves both
(the `pi` bench stays as a design bench for `make pi`). A failed step table leaves the skew in
place. The star and interpolator runs lock to 0.5 ps of residual, and the mismatch seeds to
0.1 ps. The deck shunts every node at 100 Mohm, and an operating point that still fails runs once
more at 10 Mohm (review R27).

Runs with the second interpolator (`signoff sim ... star --corner X --out build/check/star_X`,
schematic):

| corner | band, lock vctrl | ph0 to ph8 at lock | skew | step table |
|---|---|---|---|---|
| ff | 5, 0.3995 V | -0.12 ps | 0.0049 ps | monotonic, DNL 0.389, INL 0.856 steps, steps 1.99 to 3.97 ps |
| ss, wscale 2 | 0, 0.55 V (search limit) | 8.26 ps | 0.0074 ps | failed (`meas steps`) |

At ss with doubled wire loads band 0 cannot reach the period inside the control window (review
R25), so the run stops at the search's upper limit with ph8 8.3 ps late, and its step table
failed. The ff run needed the 10 Mohm retry for its steps run. The crossings' runs are in the
corner crossings note.
