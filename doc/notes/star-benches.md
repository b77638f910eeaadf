# Star, interpolator and mismatch benches

The three benches share one circuit deck, `bench/star.sp`, and one driver, `bench/star.sh`, which
takes the mode `star`, `pi` or `mismatch`. The deck holds dll_core with hold released, the
detector enabled and the divider out of reset. The forwarded clock enters through 100 ohm and the
pad capacitance with the smooth edges of the lock bench. vctrl is held by a source at
`vctrl_level`, and the band bits come from sources through the logic's 1 kohm. After the core the
deck includes one of two lane sets:

| lane set | file | contents |
|---|---|---|
| full | `bench/star_lanes.sp` | a dll_pi into a lane_clock at each of the four taps, and the LANE codes from sources as a register would drive them |
| light | `bench/star_loads.sp` | a dll_pi_load on each of the 32 tap phases, the interpolators' input stage, and no lane clocks |

The band search runs on a third, much smaller deck, `bench/star_band.sp` (see "Band deck" below).

For each run the driver writes only `star.inc` (the seed option, the corner header, the netlists
and a few `.param` lines) and `lanes.inc` (the lane set) in the run's folder. The lane set comes
after the core, so with a seed the core's transistors draw the same offsets in both sets.

You run a bench at one corner through signoff, for example

    make star CORNER=ss
    make star CORNER=tt WSCALE=2
    make pi CORNER=ff
    make mismatch-short CORNER=tt

and the 20-seed mismatch run at tt, ss and ff with `make mismatch JOBS=2`.

## Lock point

Every bench works at a lock point on transistors, with the detector and the pump in it. The runs,
the band search and the lock search are kept in `bench/star_lock.sh`, which `bench/star.sh` and
the ripple bench (`bench/ripple.sh`) source, so that both lock the same way. The file checks on
loading that the bench has set its mode, its paths and signoff's corner variables.

1. The band is chosen as the calibration chooses it: a binary search keeps the slowest band whose
   far-tap span (tap0 to rep8) at the hold level, 0.56 vdd, is still short of the period, or
   band 0 when none is. A band whose phases lose their cycles is too slow. These runs use the
   band deck and read the span over two cycles after four warm-up cycles. The log says how far
   the chosen band's span, and the next slower band's, lay from the period. The search starts
   from the hold level moved by the chosen band's distance from the period at -340 ps/V.
2. vctrl is then moved with the light set to the point where the pump's mean current
   into the held vctrl node is zero. The current is the mean of the holding source's current over
   two whole input cycles, after four warm-up cycles. The search takes secant steps until two runs
   bracket zero and then uses the Illinois form of regula falsi, between 0.15 and 0.55 V (the pump
   table's range), since the loop's own vctrl can leave the control window of 0.25 to 0.45 V. A
   lock point outside the window is logged.
3. The search stops when the residual current stands for less than 0.5 ps of static error, or
   0.1 ps when a step table follows (wscale 1). The residual is converted through the measured
   slope of the far-tap span against the pump current, taken from the last two runs that lie at
   least 0.25 ps of span apart, and 3.3 ps/uA until two runs do.
4. One run with the full lane set at the same vctrl checks the point. If its residual is outside
   0.5 ps, the search goes on with the full set. At wscale 2, where no step table is taken, the
   search moves to the full set as soon as a light run's residual is within 3 ps, and the first
   full-set run takes the point that the next light run would have taken.

The zero-current point includes that run's own detector and pump offsets, so no static error is
assumed. Steps 1 to 3 are in `bench/star_lock.sh`, and step 4 is the star benches' own. The band
search also keeps every span that it measured, so that the ripple bench can start the next slower
band's search from that band's own span.

When the lock search moved out of `bench/star.sh`, the star bench ran at tt with `--at wscale=2`
before the move (commit ed67403, `build/run/star_lock_before`) and after it (the files of commit
eb6cdc2, `build/run/star_lock_after`), on 2026-12-22. Every log line was the same apart from the analysis times:
band 1 chosen 9.05 ps short of the period, one light and one full run, and the lock at 0.365387 V
with -0.11396 uA (-0.376 ps) and a skew of 0.0054 ps. The log gives, for every run, the lane set, vctrl, the pump current, the far-tap span,
the ph0 to ph8 error (ph8 of one cycle less ph0 of the next), the residual in ps and the run's
analysis time.

The pump's current through the ideal holding source rings from one time point to the next under
trap, by up to 24 uA at tt. A mean whose window is cut between samples picks up part of one step
of that ringing, which is up to 0.1 uA (0.3 ps of error) over two cycles. `meas mean --snap`
moves the window's ends to the nearest time points, where the trapezoid rule gives exactly the
charge that the simulator integrated.

### Light lane set

The light set leaves out the interpolators' selectors, mixing stages and output inverters and the
lane clocks, while every tap phase still drives the same input inverter with its two selector
leaves. The same band run (tt, band 1 at 0.392 V, 4.6 periods, `build/run_star/probe`) took
88.0 s of analysis with the full set and 56.7 s with the light set, so the four interpolators
and their lane clocks take about a third of a run. At the nominal lock points the two sets
differed by 0.008 uA of pump current at tt (0.03 ps) and 0.009 uA at ss. At ff the check run
needed the 10 Mohm shunt retry and differed by -0.25 uA (0.39 ps), inside the tolerance.

### Sampler load

dll_sample hangs on the far tap's nine phases. The taps see only its input inverters and the
first gates of its ph0 and ph8 trees; its sixteen sense flops and twelve output latches sit two
inverters behind them and drive only the logic, which these benches do not have. They are 440 of
the light deck's 1500 transistors. `bench/star_lock.sh` therefore writes a copy of the cells in the
run's folder in which each sense flop of dll_sample is replaced by the 0.1 fF gate load of its
input pair on each data line and each output latch is left out, and every deck of the three
benches (and the mismatch bench's drawn copies) reads that copy. The bench stops unless exactly
28 instances were replaced. The deck no longer starts the flops decided (review R31), since
they are not in it; the whole-loop bench keeps the whole sampler.

The same light run as the nominal search's first (tt, band 1 at 0.298984 V, 1.61 ns, the
inputs of run c8c of commit a206875) ran with both copies of the cells, by hand with the
corner's header: every edge of tap0, rep8, tap4 and the first lane tap's ph0 moved by 0.001 ps at
most, and the pump's mean current by 0.01 nA (-140.88 against -140.87 nA). The run took 59 s of
user time against 76 s, with the other simulations of this check beside it.

The first clean-clone run with the load copy (c8d, commit c13b5b5) gave every figure of the
run before except spacing_err_ps: 15.67 ps at tt against 9.89, 13.12 at ss against 6.61 and 7.04
at ff against 4.71. The mismatch bench drew its offsets on the load copy, and ngspice draws them
in the order of the flattened circuit, so the 440 missing transistors moved every later
transistor's draw: the same seed drew another circuit. The mismatch bench now draws on the whole
netlist and makes the load copy from the drawn one, and each replacement line draws once for every
transistor of the cell that it replaces and multiplies the draws by zero. With seed 1 at tt, the
operating point of every node outside the sampler then agreed within 1.5 uV between the whole
drawn circuit and the load copy (by hand, op/draw), and the mismatch bench at tt (`signoff
sim` into v/mm_tt) took the same search path as before and gave 9.8889 ps again, in 6.6
CPU minutes against 11.3 in the clean-clone run c8c.

### Band deck

The band decision needs only the far tap's span from ph0 to ph8 at the hold level, so the band
runs use `bench/star_band.sp`. It holds the receiver with the clock source and pad of the star
deck, dll_line and dll_bias with vctrl held, and the divider's input inverter on ck_p. ph0 and
ph8 each drive a dll_drv into its far branch (tap0, and rep8 for ph8), and each far end carries
two monitor inverters (dll_load, standing for the detector's and the sampler's inputs) and the
interpolator's input stage. The three other branches of ph0 and of ph8 are lumped into five RC
sections with their wire loads and the three restoring inverters' input gates. ph1 to ph7 carry
only their drivers' input gates. The deck runs without offsets and writes `band.dat`.

The deck has no taps between ph0 and ph8, so `meas lock` chains tap0 to rep8 through the line's
own ph4 to ph7. Each hop stays under a period while the driver and branch take less than half a
period, and a span that is longer than the period is never read as shorter than it.

The band deck reads 0.5 to 1.4 ps less span than the light set in the same band at the hold
level: 176.71 against 177.22 ps at tt in band 1, 216.23 against 216.86 ps in band 2, and at
wscale 2 199.25 against 199.81 ps in band 1 and 238.12 against 238.80 ps in band 2 (the light set's
figures are those of the earlier runs below). A run of 6.6 periods took 8.5 to 18 s of analysis
against 46 to 81 s for a light band run of 4.6 periods.

Since the band runs are cheap, they now read the span after four warm-up cycles, as the lock
runs do. Runs of 11.5 periods on the band deck (`build/run_band/manual_*`, by hand with the
corner's header, not through signoff) showed how the span settles. At ss in band 0 the span read
223.49 ps after two warm-up cycles, 209.94 ps after four and 209.75 ps after ten, so the earlier
reading was 14 ps from settled, which is why the ss lock searches started 44 mV too high. At tt
in band 1 (176.63 to 176.70 ps) and at ff in bands 5 and 6 (205.38 and 227.34 ps, within 0.003 ps)
the span had settled after two. In ss band 1 the phases lost their cycles in the first three
input cycles, and the span then settled at 280 ps, so band 1 stays too slow at ss whichever
reading is taken.

### Nominal lock in every run

Each of the star and pi benches finds its own nominal lock in its own run, because benches share
no results. For a short while the nominal lock was kept in a store shared by the benches of one
corner and wscale, and the runs in the CPU table below that say "beyond the shared lock" were
taken then. The mismatch bench locks no nominal circuit. It runs the band search and starts
every seed from the band search's estimate.

## Figures

| bench | figure | measured |
|---|---|---|
| star | `skew_ps` | worst spread of the four lane clocks' edges within one input cycle, rising and falling edges, over the two measured cycles of the nominal check run, every lane at code 0 |
| star (wscale 1), pi | `step_max_ps`, `step_min_ps`, `dnl_steps`, `inl_steps`, `monotonic` | 64 steps of the interpolators from settled codes, in units of period/64 |
| mismatch | `spacing_err_ps`, `seeds` | worst of the 32 adjacent spacings (eight at each tap, ph7 to the next ph0 included) against period/8, over all seeds |

The star bench also logs the skew of every tap phase across the four taps. Each edge is chained
from its own input edge, through the far tap's ph0 (and ph4 for ph5 to ph7).

At wscale 1 the nominal check run goes on after its lock window and steps every lane through 17
codes, two periods a code. Lane L counts from code 16 L to 16 L + 16, and lane 3 ends on code 0,
so the 64 steps, the wrap from code 63 to code 0 included, are each taken within one lane. Each
lane's codes change a quarter period before its first code's phase reaches the lane's tap, and
`meas steps` takes the last rising edge of each hold, which follows a whole cycle at the new
code. The lock's own figures (pump current, far-tap span, skew) are read from the rows up to the
end of the lock window (`lock.dat`), before the first change. The log also gives the table from
the first edge after each change, which is not a figure. Why one period a code was not enough is
in the interpolator note.

At wscale 2 the bench takes no step table, because no row reads the interpolators at doubled wire
loads, and says so in its log.

In the mismatch bench every transistor instance of every cell, of the core and line and of the
lane loads gets `delvtrand={agauss(0,0.01,1)}` (`bench/draws.sh`), and the bench stops unless
every transistor line got its draw. The bench locks no nominal circuit. After the band search,
seeds 1 to SEEDS each start from the band search's estimate with the starting slopes and are
searched with the light set to zero pump current and 0.1 ps of residual. One run with the full
set, whose interpolators and lane clocks carry their own draws, then checks the seed's point to
0.1 ps, or searches on from it, and the spacings come from that run. The difference of pump
current between the sets is taken as zero, so a corner where it exceeds 0.1 ps of error (ff) pays
for it with full-set runs. CI runs one seed (SEEDS=1).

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
the driver retries a collapsed run with a 180th and then a 240th. A run whose step collapses
at the 240th fails with the words "the time step collapsed", never with ngspice's own message.

## Runs with the band deck

Every figure below comes from the schematic with wire loads, through `signoff sim
signoff/jesspinedll.toml BENCH --corner X -j 1 --out build/run_band/NAME`. The star runs at
wscale 1 took `--at wscale=1`. CPU times are the bench's own, from its log, with six to eight
other simulations sharing the machine's eight cores. Run folders are under `build/run_band`.

### Band search

| corner | wscale | chosen band, span at the hold level | next slower band | band runs, analysis | light set before (earlier runs) | run folder |
|---|---|---|---|---|---|---|
| tt | 1 | 1, 176.71 ps (31.63 ps short of the period) | 2, 216.23 ps (7.90 ps over) | 4, 61 s | band 1, 4 runs, 230 s | `star_tt_w1/spec/star/tt_wscale_1.0` |
| tt | 2 | 1, 199.28 ps (9.05 ps short) | 2, 238.09 ps (29.76 ps over) | 4, 63 s | band 1, 4 runs, 205 s | `star_tt_handover/spec/star/tt_wscale_2` |
| ss | 1 | 0, 209.94 ps (1.60 ps over, no band is short) | 1, 288.75 ps (80.41 ps over) | 5, 80 s | band 0, 5 runs, 318 s | `star_ss/spec/star/ss_wscale_1.0` |
| ff | 1 | 5, 205.38 ps (2.95 ps short) | 6, 227.34 ps (19.01 ps over) | 4, 53 s | band 5, 4 runs, 274 s | `star_ff/spec/star/ff_wscale_1.0` |
| ss | 2 | 0, 258.61 ps (50.27 ps over, no band is short) | 1, 427.70 ps (219.37 ps over) | 5, 62 s | not run | `star_ss_w2/spec/star/ss_wscale_2.0` |

Every corner chose the band that the light set chose. The closest decisions are ff, where band 5
lies 2.95 ps short of the period (2.37 ps on the light set), and ss, where band 0 lies 1.60 ps
over it and is chosen only because every slower band is further over. At ss the settled span
also puts the search's start within 0.01 mV of the light-set round's lock point (0.377120 V), so
the first light run was already inside 0.1 ps. In tt band 8 and ss bands 1 and 2, which lost
their cycles on the light set after two warm-up cycles, the band deck now reads spans of 289 to
462 ps, all far over the period. ss bands 4 and 8 still lose their cycles.

### star

| corner | wscale | lock vctrl | residual | far-tap error | skew_ps | runs (band, light, full) | CPU | run folder |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.297409 V | 0.026 uA (0.087 ps) | 1.61 ps | 0.0066 | 4, 3, 1 | 13.0 min | `star_tt_w1/spec/star/tt_wscale_1.0` |
| tt | 2 | 0.365387 V | -0.114 uA (-0.376 ps) | 0.43 ps | 0.0054 | 4, 1, 1 | 4.1 min | `star_tt_handover/spec/star/tt_wscale_2` |
| ss | 1 | 0.377112 V | -0.021 uA (-0.070 ps) | 0.38 ps | 0.0094 | 5, 1, 1 | 12.1 min | `star_ss/spec/star/ss_wscale_1.0` |
| ff | 1 | 0.400463 V | -0.221 uA (-0.382 ps) | -0.30 ps | 0.0050 | 4, 2, 1 | 11.4 min | `star_ff/spec/star/ff_wscale_1.0` |
| ss | 2 | 0.548864 V | -0.084 uA (-0.209 ps) | 8.34 ps | 0.0074 | 5, 2, 1 | 4.2 min | `star_ss_w2/spec/star/ss_wscale_2.0` |

The skew of every tap phase across the four taps was 0.0020 ps or less. The ss run and the tt
run at wscale 2 were made before the light search took 0.1 ps ahead of a step table and before
the 0.25 ps rule for the slope, and the tt run at wscale 1 before the latter. Their light runs
ended inside 0.1 ps or took no slope from two runs, and at wscale 1 the slope rule changes only
the residual that the tt log shows in ps, so the final driver takes the same runs at the same
points. The ff run, the ss run at wscale 2 and both mismatch runs used the final driver, and a
repeat of the tt case at wscale 2 with it (`star_tt_w2_final`) gave the same figures in 3.2 min.
The ff check run needed the 10 Mohm shunt retry.

At ss and wscale 2 the light search handed over after two runs (1.63 ps), and the full set's
first run landed inside 0.5 ps. The lock lies outside the control window with ph8 8.3 ps late,
as in the second-interpolator runs, since band 0 cannot reach the period inside the window at
ss with doubled wire loads. signoff exits 1 on that run only because `--at wscale=2` also asks
the interpolator rows, for which the bench takes no table at doubled wire loads.

### Step table

| corner | step_max_ps | step_min_ps | dnl_steps | inl_steps | monotonic | tap to lane clock |
|---|---|---|---|---|---|---|
| tt | 3.8441 | 1.6602 | 0.4900 | 0.8130 | 1 | 51.9 ps |
| ss | 3.5539 | 2.4443 | 0.2491 | 0.3168 | 1 | 68.5 ps |
| ff | 4.0630 | 2.1913 | 0.3268 | 0.6288 | 1 | 40.0 ps |

Against the light-set round, tt moved by 0.0017 steps of DNL and 0.012 of INL, and ss by 0.0005
of INL. At ff DNL fell by 0.004 steps, but INL rose from 0.5543 to 0.6288 steps and step_max_ps
from 3.9954 to 4.0630. The ff lock now lies 0.20 ps further from zero (far-tap error -0.30
against -0.10 ps). The light set ended at 0.025 ps, and the full set read 0.236 uA less at the
same vctrl, where the light-set round's light point had ended 0.21 ps to the other side. Both
points are inside the 0.5 ps tolerance. inl_steps takes up the far tap's static error almost
whole (a ps is 0.31 steps, and the dropped tt run below moved it by 0.073 steps for 0.24 ps), so
the tolerance, not the band deck, sets how well the step table repeats.

### mismatch

| corner | wscale | seed 1 lock | seed 1 residual | seed 1 far-tap error | spacing_err_ps | tap | runs (band, light, full) | CPU | run folder |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.310103 V | -0.0062 uA (-0.033 ps) | 9.25 ps | 9.8889 | tc | 4, 3, 2 | 7.0 min | `mismatch_tt/spec/mismatch/tt` |
| tt | 2 | 0.384698 V | -0.0086 uA (-0.038 ps) | 8.02 ps | 9.3622 | ta | 4, 4, 2 | 8.7 min | `mismatch_tt_w2/spec/mismatch/tt_wscale_2.0` |

The seed's light search started from the band search's estimate (0.298984 V) and aimed at zero
current. At tt and wscale 1 the full set's first run was 0.129 ps out at the light point, so a
second full run closed the search. spacing_err_ps came out 0.058 ps below the light-set round's
9.9473 ps, whose seed 1 locked 0.08 ps later (0.049 ps of residual, 9.31 ps of far-tap error).
The worst spacing at tap tc includes the far-tap error, so the figure moves with the seed's
residual inside the 0.1 ps tolerance. At wscale 2 the figure came out 0.027 ps
below the 9.3889 ps of the earlier run with its own nominal lock (seed 1 at 0.384594 V, 8.05 ps
of far-tap error), and there too the full set's first run was just outside 0.1 ps (0.103 ps).

### Attempts that were dropped

The first tt run (`star_tt_handover/spec/star/tt`) also handed the light search over to the
full set at wscale 1. Its light run within 3 ps (-0.73 ps) sent the full set to 0.296783 V,
where the residual was 0.32 ps, inside the tolerance. The step table there gave dnl_steps 0.5008
against 0.4883 in the light-set round, so pi_dnl failed, with inl_steps 0.8859 and step_min_ps
1.6252. The step table carries the far tap's static error in the wrap from code 63 to 0, so the
handover is kept for wscale 2 alone, and the light search runs to 0.1 ps ahead of a step table.
The handover saves one light run at wscale 2 only when the first light run is outside 0.5 ps,
which did not happen at tt.

The first ff run (`star_ff_first`) took the slope of span against current only from runs 1 ps of
span apart. Its two light runs lay 0.45 ps apart, so the search kept the 3.3 ps/uA of tt, about
twice the ff figure (1.73 ps/uA from those runs). The full set's first run then read -0.22 uA as
-0.73 ps and started a second run with the step table. That run was stopped and the rule is now
0.25 ps of span, which at ff still leaves about 0.26 uA between the runs, far above the pump
current's scatter of a few nA.

## Runs with the light set for the band search

Every figure below comes from the schematic with wire loads, through `signoff sim
signoff/jesspinedll.toml BENCH --corner X -j 1 --out build/run_star/NAME`, with the band runs
on the light set and the mismatch seeds aiming at the nominal offset between the sets. The ss
and ff star runs at wscale 1 took `--at wscale=1`, so that signoff left out the doubled-wire case, and the tt run made both. With `--at wscale=1` signoff also
prints the wscale 1 skew against skew_double_wire, which that row does not mean. CPU times are
the bench's own, from its log, with five to eight other simulations sharing the machine's eight
cores. Run folders are under `build/run_star`.

### star

| corner | wscale | band | lock vctrl | residual | far-tap error | skew_ps | runs (band, light, full) | CPU | run folder |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 1 | 0.297536 V | 0.0079 uA (0.029 ps) | 1.56 ps | 0.0068 | 4, 2, 1 | 15.9 min | `t1_star_tt/spec/star/tt` |
| tt | 2 | 1 | 0.364482 V | -0.047 uA (-0.156 ps) | 0.76 ps | 0.0054 | 4, 2, 1 | 7.7 min | `t1_star_tt/spec/star/tt_wscale_2` |
| ss | 1 | 0 | 0.377120 V | -0.022 uA (-0.138 ps) | 0.37 ps | 0.0094 | 5, 4, 1 | 17.9 min | `star_ss/spec/star/ss_wscale_1.0` |
| ff | 1 | 5 | 0.399375 V | -0.115 uA (-0.178 ps) | -0.10 ps | 0.0048 | 4, 2, 1 | 17.0 min | `star_ff/spec/star/ff_wscale_1.0` |
| ff | 2 | 4 | 0.348531 V | -0.093 uA (-0.193 ps) | -0.31 ps | 0.0043 | 4, 3, 1 | 9.3 min | `star_ff_w2/spec/star/ff_wscale_2.0` |

Every check run with the full set was inside the tolerance at the light set's point, so no run
searched on with the full set. The skew of every tap phase across the four taps was 0.0020 ps or
less. At ss every band from 1 up lost its cycles at the hold level, so band 0 took a fifth band
run. Its search took four light runs because the start lay 44 mV too high. The band run read
224.9 ps for band 0 at 0.3724 V, while the light runs near that level (193.1 ps at 0.4210 V,
208.7 ps at 0.3771 V, about -356 ps/V) put it near 210 ps. At tt the band run and the light runs
agree on one slope (-345 ps/V), so at ss the span of the band run's third and fourth cycles
has not yet settled. That does not change the band at ss, where every faster band loses its
cycles, but a band whose span lies within about 15 ps of the period could be chosen wrongly
there. The ff check run needed the 10 Mohm shunt retry.

### Step table

| corner | step_max_ps | step_min_ps | dnl_steps | inl_steps | monotonic | tap to lane clock | first edge after each change (log only) |
|---|---|---|---|---|---|---|---|
| tt | 3.8433 | 1.6658 | 0.4883 | 0.8010 | 1 | 51.9 ps | not monotonic, DNL 3.05 steps |
| ss | 3.5538 | 2.4442 | 0.2491 | 0.3163 | 1 | 68.5 ps | not monotonic, DNL 31.9 steps |
| ff | 3.9954 | 2.1779 | 0.3309 | 0.5543 | 1 | 40.0 ps | monotonic, DNL 0.57 steps |

The smallest step at tt is the wrap from code 63 to 0 in lane 3. The far tap locks with ph8
1.56 ps late, so the spacing from ph7 to the next ph0, which lane 3 crosses, is that much short,
and pi_dnl is met with 0.012 steps to spare. At ss the smallest step is 55 to 56 and at ff 48 to
49, the short steps of the cell itself (see the interpolator note). The pump's mean current over
the first 16 stepping cycles was 0.37 uA at tt, 0.001 uA at ss and -0.22 uA at ff against the
lock point's, because lane 0's code changes the load on the far tap's phases.

### mismatch

| corner | seed 1 lock | seed 1 residual | seed 1 far-tap error | spacing_err_ps | tap | runs (light, full) | CPU | run folder |
|---|---|---|---|---|---|---|---|---|
| tt | 0.309898 V | 0.0097 uA (0.049 ps) | 9.31 ps | 9.9473 | tc | 3, 1 | 6.5 min | `mismatch_tt/spec/mismatch/tt` |
| ss | 0.410814 V | -0.0099 uA (-0.062 ps) | 4.20 ps | 6.4679 | ta | 3, 1 | 5.5 min | `mismatch_ss/spec/mismatch/ss_wscale_1.0` |
| ff | 0.426802 V (light set) | no figure | | no figure | | 5, 1 | | `mismatch_ff/spec/mismatch/ff_wscale_1.0` |

Each run read the nominal lock that the star run of its corner had measured (for example
`build/run_star/t1_star_tt/spec/star/tt/nominal`), so its CPU time is the seed's alone. The ss
and ff runs took `--at wscale=1` like their star runs, so that their keys matched. At tt and ss
the seed's full-set run was inside 0.1 ps at its light point. spacing_error stays missed, as in
the clean-clone CI run (9.97 ps at tt and 6.46 ps at ss).

At ff the light search reached seed 1's point in five runs, but the operating point of its
full-set run failed at 100 Mohm and at 10 Mohm of shunt, as seed 1's operating point did in the
clean-clone CI run. The light set converges with the same draws on the core, so the devices that
only the full set holds (the interpolators and lane clocks) stop it. The bench exits non-zero with "seed 1 did not lock", and the case stays open.

## CPU time

| bench | aim a corner | this round (band deck) | light-set round |
|---|---|---|---|
| star, wscale 1 | 6 min | 13.0 min at tt, 12.1 at ss, 11.4 at ff | 15.9 min at tt, 17.9 at ss, 17.0 at ff |
| star, wscale 2 | 4 min | 4.1 min at tt (3.2 in a repeat), 4.2 at ss | 7.7 min at tt, 9.3 at ff |
| mismatch, one seed | 5 min | 7.0 min at tt, 8.7 at tt and wscale 2 | 13.0 to 15.8 min in CI and 16.2 min at tt and wscale 2, each with its own nominal lock |

The aims are still missed at wscale 1. The band deck cuts the band search from 205 to 318 s of
analysis to 53 to 80 s. The star bench at wscale 1 now spends 8 % of its time on the band runs,
29 % on the light search and 63 % on the check run with the step table (tt: 61 s, 229 s and
490 s), so the stepping itself, 34 periods with the full set, is what keeps it above the aim. At
tt the three CI cases (star at wscale 1 and 2, mismatch with one seed) took 24.1 min, against
15.9 and 7.7 min for the two star cases of the light-set round and 13.0 to 15.8 min for the
mismatch bench in CI. ss and ff were not run at wscale 2, and the mismatch bench
was not run at ss or ff, in this round.

The mismatch bench no longer locks a nominal circuit, which saves the nominal light search and
its check run (4.8 min at tt and wscale 2 in the earlier run). A seed whose light point is outside 0.1 ps with the full set
pays for one more full-set run instead (86 s at tt), and at ff, where the two sets differed by
0.25 uA in the light-set round, that will happen for every seed.

Savings not made: a shorter hold per code, which the interpolator note rules out, and a handover
from the light to the full set ahead of the step table, which moved dnl_steps (see "Attempts that
were dropped").

### Start slope of the nominal search, tried and dropped

The nominal search's first secant step takes the shared -100 uA/V. At tt in band 1 the pump
current's slope is now -129 uA/V, so a start at -129 uA/V was tried in `bench/star.sh` alone. It
saved a light run at tt and cost one at ss, where the slope is about -83 uA/V, so it was taken out
again. Each pair below ran through `signoff sim` on 2026-12-23 at wscale 1, the "before" run on
commit 6f30d10 and the "after" run on commit 04c4a65, which held the change. The ss pair ran side
by side at the same load.

| corner | start | light runs | lock vctrl | skew_ps | dnl_steps | inl_steps | monotonic | CPU | load | run folder under `build/dev/` |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -100 uA/V | 3 | 0.300497 V | 0.0159 | 0.4469 | 0.5510 | 1 | 367 s | 2.0 to 4.6 | `star_tt_before` |
| tt | -129 uA/V | 2 | 0.300493 V | 0.0159 | 0.4470 | 0.5512 | 1 | 385 s | 5.3 to 8.8 | `star_tt_after` |
| ss | -100 uA/V | 3 | 0.381504 V | 0.0242 | 0.2665 | 0.5022 | 1 | 474 s | 3.1 to 6.8 | `star_ss_before` |
| ss | -129 uA/V | 4 | 0.381340 V | 0.0242 | 0.2660 | 0.4847 | 1 | 494 s | 3.5 to 6.5 | `star_ss_after` |

skew_ps did not move and dnl_steps moved by 0.0005 steps at most, while inl_steps moved by 0.018
steps at ss with the lock point 0.16 mV away. A start slope is therefore a cut only where it saves
runs, and no single figure does that at every corner. At doubled wire loads the first light run at
tt already lies within 0.5 ps, so the start slope changed nothing there (`star_tt_w2_before`,
`star_tt_w2_after`). At tt the bench's CPU goes to the band runs (8%), the light search (28%) and
the full-set run with the step table (64%).

## Earlier runs

These runs used the full lane set for every run and held each code of the step table for one
period. Every figure below comes from the schematic with wire loads, through `signoff sim
signoff/jesspinedll.toml BENCH --corner X --out build/star/BENCH_X`. A signoff run of the star bench
also runs the doubled-wire case (`wscale=2`) of its stretch row. CPU times are the bench's own,
from its log, with other jobs sharing the machine.

### star, first interpolator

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

### pi, first interpolator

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
deck then started every lane at code 0, as in the lock runs whose operating point converged, and
moved lane L to code 16 L two holds before its first step (it now moves at the lane's first
code start). The next ff run used the reworked
interpolator, and the operating point of its first band run failed the same way, with ngspice
naming singular internal nodes of MOS capacitors in the drivers, the sampler and the
interpolator's mixing node. More gmin and source steps, a smaller rshunt, a larger gmin and
SPARSE in place of KLU did not help, while the same deck converges at tt. That case is open.

The tt run and the first ss run changed each lane's codes three eighths of a period before the
output edge of its first code. At ss the interpolator's delay from tap to lane clock is 77 ps
(57 ps at tt), so the phases selected at the eighth code of every lane reached the interpolator
only 27 ps after the change, before the selectors had settled. Every lane read -7.0 ps for its
eighth step and +13.3 to +13.7 ps for its ninth, while its other steps lay between 2.9 and 3.7 ps.
Since then the bench changes the codes a quarter period before the first code's phase reaches
the tap, which gives the selectors 52 ps or more, and the later ss and ff runs use it. At tt the earlier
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
here were made again with the cell now in `spice/` (see the runs above).

### CPU time of the earlier runs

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

### Second interpolator

At that stage the star bench took the step table at its own lock point after the skew, and the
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
