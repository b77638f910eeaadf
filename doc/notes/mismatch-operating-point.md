# Mismatch deck: operating point at ff

## What failed

The mismatch bench could not find the operating point of seed 1 at ff (-40 C, 0.735 V, rscale and
cscale 0.8), in band 5 at vctrl 0.3995 V, although the circuit without offsets locked there. Plain
Newton, dynamic and true gmin stepping, source stepping and the transient operating point all
failed at 100 Mohm and again at 10 Mohm of shunt, and the run ended with nonsense node voltages
(2.5e8 A in the supply). The nominal circuit was marginal as well. Its second lock run at the
same vctrl needed the 10 Mohm retry, and at 10 Mohm plain Newton fails and only dynamic gmin
stepping converges.

The failing include and drawn netlists were copied from the clean-clone CI run and rerun with
`ngspice -b` on copies of the deck in `build/run_ffop/repro`. Seed 1 failed the same way there
(39.8 s of analysis), and so did seed 3, while seed 2 converged.

## Cause

There are two causes. One is in the deck's start and one is in the model.

The sampler has no defined state at time zero. The divider starts in reset with clk_lg high, so
every sense flop of dll_sample evaluates with its shorting device on, and every latch behind it
holds. The nominal operating point therefore puts all sixteen sense flops on their metastable
points (sb and rb at 0.36 to 0.38 V, q and qb at 0.41 and 0.47 V, spare and spare_bar both at
0.356 V). Offsets move those points, and Newton near a regenerating latch sees an almost singular
Jacobian.

The BSIM-CMG model is compiled for OSDI without `$limit`, so no Newton step is limited. From the
all-zero start a single dll_drv at a 0.1 V supply reaches NaN on every node within its first
iterations, and the failed deck ends with node voltages such as 1e43 V. A DC sweep of the supply
over the whole nominal deck, in 2.5 mV steps, needs gmin stepping at several points from
0.105 V on and fails at 0.14 V. Whether the rescue methods succeed then depends on small
details, and the outcome does not follow any one cell's offsets:

- Seed 3 was split with its sampler held. Devices left out drew with zero sigma, so every kept
  device kept its own draw. The receiver, stages, drivers and branches converged with only their
  offsets, and so did the rest of the cells. Unrelated pairings failed, for example those four
  cells with the detector, pump, bias and divider, and the receiver's four input transistors with
  the interpolators alone.
- With only the receiver's input transistors and the interpolators drawn, and their draws
  scaled, 2.5, 5 and 7.5 mV sigma converged and 10 mV failed. Without the held sampler (`op`), 1, 2.5, 5 and 7.5 mV failed, converged, failed and
  failed.
- Iteration and tolerance options did not help. Seed 1 still failed with `itl1=1000`,
  `gminsteps=100 srcsteps=100`, `vntol=1e-5`, `abstol=1e-10` or `gmin=1e-9`. Seed 3, with its
  sampler already held as below, still failed with `noopiter`, `gminfactor=3`, `gminsteps=0`, a
  100 Mohm shunt, SPARSE in place of KLU, or a `.nodeset` of every node at its nominal level.

The transistors wired as capacitors are not the cause. With all twenty of them taken out of the
drawn netlists, seed 1 still failed. No cell leaves a node without a DC path. A walk of the
flattened deck through channels, junctions, resistors and sources reaches every node. No cell
was changed.

## Fix

The deck starts the sampler decided and fixes the nets whose level at time zero is known. Every
tap phase and lane clock is low in the clock's low phase. The lines below go into `bench/star.sp`
after the detector's `.ic`. The operating point is then solved with these 121 nodes held, and
they are released at the first time point, as the detector's enable latch already is.

    * Start the sampler decided
    * clk_lg is high at time zero, so every sense flop evaluates with its inputs shorted and every
    * latch holds. Left free, the operating point sits on their metastable points, where Newton
    * fails at ff -40 C once offsets are drawn.
    .ic v(xcore.xsample.xsample0.sb)={vdd} v(xcore.xsample.xsample0.rb)=0 v(xcore.xsample.sample0)=0 v(xcore.xsample.sample_bar0)={vdd}
    (one such line for each of xsample1 to xsample8, with sample1 to sample8)
    .ic v(xcore.xsample.xearly.sb)={vdd} v(xcore.xsample.xearly.rb)=0 v(xcore.xsample.early)=0 v(xcore.xsample.early_bar)={vdd}
    .ic v(xcore.xsample.xlow.sb)={vdd} v(xcore.xsample.xlow.rb)=0 v(xcore.xsample.low)=0 v(xcore.xsample.low_bar)={vdd}
    .ic v(xcore.xsample.xhigh.sb)={vdd} v(xcore.xsample.xhigh.rb)=0 v(xcore.xsample.high)=0 v(xcore.xsample.high_bar)={vdd}
    .ic v(xcore.xsample.xspare.sb)={vdd} v(xcore.xsample.xspare.rb)=0 v(xcore.xsample.spare)=0 v(xcore.xsample.spare_bar)={vdd}
    .ic v(xcore.xsample.xretime_early.sb)={vdd} v(xcore.xsample.xretime_early.rb)=0 v(xcore.xsample.early_retimed)=0 v(xcore.xsample.early_retimed_bar)={vdd}
    .ic v(xcore.xsample.xretime_low.sb)={vdd} v(xcore.xsample.xretime_low.rb)=0 v(xcore.xsample.low_retimed)=0 v(xcore.xsample.low_retimed_bar)={vdd}
    .ic v(xcore.xsample.xretime_high.sb)={vdd} v(xcore.xsample.xretime_high.rb)=0 v(xcore.xsample.high_retimed)=0 v(xcore.xsample.high_retimed_bar)={vdd}
    .ic v(s0)={vdd} v(s1)={vdd} v(s2)={vdd} v(s3)={vdd} v(s4)={vdd} v(s5)={vdd} v(s6)={vdd} v(s7)={vdd} v(s8)={vdd}
    .ic v(el)={vdd} v(win_lo)={vdd} v(win_hi)={vdd} v(clk_lg)={vdd}

    * Start the taps and lane clocks at the levels of the clock's low phase
    * Every phase is low at time zero. Fixing these nets leaves the operating point fewer free nodes.
    .ic v(tap0)=0 v(tap1)=0 v(tap2)=0 v(tap3)=0 v(tap4)=0 v(tap5)=0 v(tap6)=0 v(tap7)=0
    (the same line for ta, tb and tc)
    .ic v(lane0)=0 v(lane1)=0 v(lane2)=0 v(lane3)=0
    .ic v(xclock0.inner)={vdd} v(xclock1.inner)={vdd} v(xclock2.inner)={vdd} v(xclock3.inner)={vdd}
    .ic v(xclock0.clock)=0 v(xclock1.clock)=0 v(xclock2.clock)=0 v(xclock3.clock)=0

The full set of lines, as run, is kept in `build/run_ffop/star_sp_start.txt`. The sampler's lines
alone were not enough, because seed 3 still failed with them. The taps and lane clocks alone were
not tried. Every held tap, lane and logic level is the one that the nominal operating point
reaches (within 0.5 mV), and the sense flops and latches take a decided state in place of a
metastable one. Dynamic gmin stepping still does part of the work at ff, so the start levels make
this failure less likely but do not rule it out.

## Runs

Every figure comes from the schematic. All runs used `ngspice -b` on copies of `bench/star.sp` in
`build/run_ffop/repro`, with the include of the CI run. Operating-point runs cut the transient to
2 ps. Lock runs keep the deck's full 1613 ps, and the figures are read as the bench reads them
(`meas mean --snap` of i(vcontrol) over cycles 5 and 6, `meas lock` on the far tap). The seeds
draw 10 mV sigma with `.option seed=N`.

### Operating point, band 5 at 0.3995 V (ff)

| seed | shunt | start levels | result | analysis | folder |
|---|---|---|---|---|---|
| 1 | 10 Mohm | none | failed | 39.8 s | `repro` |
| 0 | 10 Mohm | none | dynamic gmin | 15.7 s | `t_none` |
| 2 | 10 Mohm | none | plain Newton | 57.6 s | `s2_plain` |
| 3 | 10 Mohm | none | failed | 41.3 s | `s3_plain` |
| 1 | 10 Mohm | sampler only | dynamic gmin | 43.6 s | `s1_flops_ic` |
| 3 | 10 Mohm | sampler only | failed | 52.1 s | `s3_flops_ic` |
| 1 | 10 Mohm | all | dynamic gmin | 35.3 s | `B_s1` |
| 2 | 10 Mohm | all | dynamic gmin | 25.2 s | `B_s2` |
| 3 | 10 Mohm | all | dynamic gmin | 20.2 s | `B_s3` |
| 4 | 10 Mohm | none | plain Newton | 60.9 s | `P_s4` |
| 5 | 10 Mohm | none | failed | 37.5 s | `P_s5` |
| 6 | 10 Mohm | none | plain Newton | 72.8 s | `P_s6` |
| 4 | 10 Mohm | all | dynamic gmin | 43.8 s | `B_s4` |
| 5 | 10 Mohm | all | dynamic gmin | 32.0 s | `B_s5` |
| 6 | 10 Mohm | all | dynamic gmin | 20.5 s | `B_s6` |
| 0 | 100 Mohm | all | dynamic gmin | 19.5 s | `B_s0_1e8` |
| 1 | 100 Mohm | all | dynamic gmin | 34.0 s | `B_s1_1e8` |
| 3 | 100 Mohm | all | dynamic gmin | 22.9 s | `B_s3_1e8` |

Without start levels three of the six seeds failed (1, 3 and 5), and with them all six converged.
At tt (band 1 at 0.2935 V, the star bench's tt lock point, 100 Mohm) seed 1 converged without
start levels by plain Newton in 50.9 s (`tt_s1`).

### Lock runs

| corner | seed | vctrl | start levels | pump current | far-tap span | ph0 to ph8 error | analysis | folder |
|---|---|---|---|---|---|---|---|---|
| ff | 0 | 0.3995 V | none (CI run) | -0.12437 uA | 208.2151 ps | -0.1177 ps | 101.4 s | CI `nominal/run2` |
| ff | 0 | 0.3995 V | all | -0.12437 uA | 208.2151 ps | -0.1177 ps | 123.4 s | `L_s0_ff` |
| ff | 1 | 0.3995 V | sampler only | 2.771 uA | 217.99 ps | 9.66 ps | 157.6 s | `tr_s1_flops` |
| ff | 2 | 0.3995 V | all | 11.221 uA | 208.61 ps | 0.27 ps | 133.3 s | `L_s2_ff` |
| ff | 3 | 0.3995 V | all | -1.581 uA | 200.77 ps | -7.57 ps | 125.2 s | `L_s3_ff` |
| tt | 0 | 0.2935 V | none | 0.27480 uA | 211.3481 ps | 3.0153 ps | 115.3 s | `L_tt_s0` |
| tt | 0 | 0.2935 V | all | 0.27480 uA | 211.3481 ps | 3.0153 ps | 131.1 s | `L_tt_s0_ic` |
| tt | 1 | 0.2935 V | sampler only | 1.046 uA | 222.73 ps | 14.40 ps | 144.5 s | `tr_tt_s1_flops` |
| tt | 1 | 0.2935 V | all | 1.046 uA | 222.73 ps | 14.40 ps | 132.0 s | `L_s1_tt` |

Both nominal ff runs used the 10 Mohm shunt. With the start levels, the nominal lock run at ff
gives the CI run's figures exactly, and its eight far-tap spacings match to 0.0001 ps. The same
holds for the nominal tt run with and without the start levels. Seed 1 at tt gives the same
figures with the sampler alone held as with every start level. The start levels therefore change
nothing that the bench measures in these runs. The seeds' lock runs are first runs at the nominal
vctrl, not their lock points.

### Whole bench

The whole mismatch bench was run once at ff with one seed, on a copy of the project whose
`bench/star.sp` carries the lines above (`signoff sim signoff/jesspinedll.toml mismatch --corner
ff -j 1 --out build/run_ffop/mm_ff`, from `build/run_ffop/tree`). Every run converged at
100 Mohm, and the band spans (bands 8, 4, 6 and 5) came out as in the CI run.

| item | result |
|---|---|
| nominal lock | band 5, 0.399464 V, residual 0.14221 uA (0.22 ps), ph0 to ph8 error 0.05 ps, two lock runs |
| seed 1 lock | 0.42892 V, residual -0.0220 uA (-0.04 ps), far-tap error 3.79 ps, five lock runs |
| `spacing_err_ps` | 4.629 ps, at lane 3 (tc) |
| CPU time | 19 min 51 s of simulation and measurement (bench log), 1197 s wall |

The bench now gives a figure at ff, and the specification's spacing error row (3 ps) is missed
there by 1.63 ps with seed 1.

## Shunt retry

With the start levels, the runs made at the bench's first shunt of 100 Mohm all converged there
(seeds 0, 1 and 3 above and every run of the whole bench below), so the 10 Mohm retry was not
reached. The retry moves the figures more than assumed. At ff in band 5 and 0.3995 V the nominal
pump current was -0.12437 uA at 10 Mohm (`L_s0_ff`) and 0.14221 uA at 100 Mohm (the whole
bench's second nominal run), and seed 1 gave 2.771 uA (`tr_s1_flops`) and 3.035 uA (its first
run in the whole bench). The 0.26 uA shift stands for about 0.4 ps of static error at the
measured 1.52 ps/uA, against the 40 nA (0.1 ps) that the shunt on the held vctrl node alone
draws. The shunts on the pump's other nodes are the likely rest, which was not isolated. A lock
point found after the retry therefore lies about 0.4 ps from the one at 100 Mohm.
