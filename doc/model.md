# Loop model

The loop model is an event-driven simulator of the whole DLL around the calibration logic. The
logic is the real `dll_ctrl`, compiled by Verilator from `rtl/dll_ctrl.sv`, and the analog blocks
are reduced to the equations below, with their parameters taken from the tables that the block
benches write at one corner. The model gives the rows that need long runs (cold start, the start
in every band, the lock sweep and loop bandwidth), and it carries the self-checking logic bench.
Every figure that it prints is a model figure from the tables of the run named by `--run`.

## Building and running

You build the model and its unit tests with

    make -C model
    make -C model test

The program is `build/model/dll_model`. Every command takes the table folder, the corner and the
run, and the model refuses tables whose first line names another corner or run.

    build/model/dll_model figures --tables DIR --corner tt --run RUN_ID --out DIR
    build/model/dll_model step --tables DIR --corner tt --run RUN_ID --band 3 --vctrl 0.38 --freq-ghz 4.8 --offset-code 0
    build/model/dll_model band --tables DIR --corner tt --run RUN_ID --freq-ghz 4.8
    build/model/dll_model starts --tables DIR --corner tt --run RUN_ID

`figures` prints `name = number` lines and writes one trace a case into the `--out` folder, with
the columns `time_ns vctrl_v band error_ps lock`, one row at every rising edge of clk_lg. `step`
starts the loop in the given band at the given vctrl with band_override held and the offset code
forced by offset_override (`--offset-code`, 0 unless given), so that the logic opens the detector
at its first clk_lg edge and runs no offset search, and prints the error e(n) = ph8(n) - ph0(n+1) of every input cycle as
`n error_ps` rows under the comment line `# n error_ps` (200 cycles unless `--cycles` says
otherwise). The lock bench compares these
rows with the transistor loop. `--first-clock-ps T` places the first clk_lg edge T ps after the
first input edge (0 to eight periods), where the lock bench found the transistor divider's first
edge, since the divider starts some input cycles after the reset and the logic's enable follows
it. With `--line-bands measured`, `step` accepts a line table that
holds only some bands, as long as the run stays in bands that it holds. After the rows, `step`
gives the state at the end of the run as comment lines of the form `# name = value`:

| name | meaning |
|---|---|
| logic_lock | the logic's lock bit, 1 or 0 |
| lock_one_period | 1 when the lock bit is set and the last error lies inside the window |
| end_error_ps | the last error, nan when the last input edge passed no phase edge |
| end_vctrl_v | vctrl at the end |
| first_lock_ns | when the lock bit was first set, -1 when never |
| lock_losses | how often the lock bit fell |

At ff the lock bench takes its settling run from these lines. A run that ends in a refusal (see
Tables) stops `step` with an error.

## Tables

The model reads four files from the table folder. Each starts with the line
`# corner NAME temp T run RUN_ID`, and other lines that begin with `#` are comments.

| file | contents | the model refuses |
|---|---|---|
| line.tab | `band vctrl_v delay_ps passes`, ph0 to ph8 at the taps, bands 0 to 15 | a missing column or band, an unparsed row, a band whose grid does not cover 0.25 to 0.45 V |
| pump.tab | `vctrl_v up_ua dn_ua`, and `up_ua_bandN dn_ua_bandN` for N = 0 to 15 where the pump follows the band | a missing column (some bands' columns without the others), an unparsed row, a grid that does not cover 0.25 to 0.45 V, a negative current |
| blocks.txt | `name = value` lines for detector_offset_ps, reset_pulse_ps, window_lo_ps, window_hi_ps, el_offset_ps, divider_delay_ps, sample_delay_ps, ph0_latency_ps, hold_level_v, hold_tau_ns, cloop_pf, vdd_v, optionally rail_lo_v, near_lo_v, near_hi_v, rail_hi_v, rail_hysteresis_v, and optionally the three pump gains pump_gain_vctrl_v, pump_gain_band0_ua, pump_gain_band15_ua together | a missing or unknown name, an unparsed line, rail thresholds that do not rise from rail_lo_v to rail_hi_v, a negative hysteresis, some pump gains without the others, pump gains with a pump.tab that lacks the bands' columns, a transient gain outside 0.5 to 1.5 of the dc current anywhere on the grid |
| trim.tab | `code delay_ps`, the delay of one `dll_trim` cell at codes 0 to 127, or `code` with one `delay_<f>_ps` column a measured input frequency (`delay_4p8_ps` for 4.8 GHz) | no delay column, delay_ps beside frequency columns, two columns at one frequency, a code outside 0 to 127, a missing or repeated code, an unparsed row |

With columns at several frequencies, the model interpolates each code's delay linearly in input
frequency, and holds the nearest column outside the measured frequencies.

Where blocks.txt lacks a rail threshold, the model takes the default below and says so on its
error output, one line a name. Every command also prints the four thresholds, the hysteresis and
the trim table's largest step there.

| name | default |
|---|---|
| rail_lo_v | 0.20 V |
| near_lo_v | 0.27 V |
| near_hi_v | 0.43 V |
| rail_hi_v | 0.50 V |
| rail_hysteresis_v | 5 mV |

Where pump.tab has the columns of every band, the model takes the currents of the band in use,
else up_ua and dn_ua for every band. The control window is 0.25 V (slow end) to 0.45 V (fast end).

The pump's transient gain is the charge it delivers a cycle against the phase error, and it lies
below the dc current of pump.tab (0.84 of it in band 0 and 0.94 in band 15 at ff). Where
blocks.txt gives the gains of bands 0 and 15 at one vctrl, the model takes the transient gain of
any band and vctrl as a straight line in the mean dc current through those two points, and scales
I_up and I_dn by its share of the mean dc current. Every command prints that share for bands 0
and 15. Without the gains, the model takes the dc currents and says so on its error output.

The model refuses a point beyond the line table's grid. When vctrl lies outside the grid of the
band in use at an input edge while hold is released, the run ends at once with a refusal, and
every caller counts a refusal as a failure, never as lock. While hold is asserted the delay is
held at the nearest grid point instead, because a cold start begins at 0 V and hold brings vctrl
to its level within a few input cycles, long before the search reads the samples. The pump
currents are held at the nearest grid point of pump.tab.

## Equations

Time runs in picoseconds. Every step below is an event, and vctrl is integrated exactly between
events.

**Input.** Rising edges come at t(n+1) = t(n) + T, where T can change once at a given time. A dead
clock has no edges at all.

**Line.** At each input edge the delay D = D(band, vctrl(t(n))) is taken from line.tab. Between
grid points it follows the parabolas through each three neighbouring points, blended linearly
across the interval, so that D and dD/dV are continuous. With the three-point grid of the loop
benches (0.45, 0.35 and 0.25 V) that is a single parabola a band. The phases rise at

    ph_k(n) = t(n) + ph0_latency + k D / 8,   k = 0 .. 8

and each stays high for T/2. Where the nearer grid point of the band has passes = 0, the input
edge produces no phase edge. A supply step multiplies D by a given factor from a given time, and
a temperature drift by a factor that ramps linearly between two times.

**Detector.** ref is ph0 delayed by the ref trim and fb is ph8 delayed by the fb trim and shifted
by detector_offset, so that the pump delivers no net charge when ref leads fb by that offset.
Each trim adds the delay of its code (trim_ref or trim_fb from the logic) from trim.tab. A case
can move the fb edge earlier by a further static error, which stands for a detector offset under
mismatch. The detector opens on the first rising edge of ph4
after en rises and closes at once when en falls. A ref edge sets UP and an fb edge sets DN, and
when both are set they clear together after reset_pulse.

**Pump and loop capacitor.** With the currents of pump.tab at the present band and vctrl, scaled
to the transient gain where blocks.txt gives it,

    dvctrl/dt = (UP I_up - DN I_dn) / C

While hold is asserted, vctrl relaxes toward hold_level with the time constant hold_tau, and any
pump current shifts the level it settles to by I hold_tau / C.

**Divider and sampler.** clk_lg rises divider_delay after every eighth input edge (plus a skew
that the logic bench sweeps, or that `step --first-clock-ps` sets so that the first clk_lg edge
falls where a transistor run's divider gave it). At clk_lg + sample_delay the latches take s0 to s8 as the levels of
ph0 to ph8 at that instant, and the flags as they stand. At every ph0 rising edge the flag flops
take the level of ph8 at ph0 + el_offset (el), ph0 + window_lo (win_lo) and ph0 + window_hi
(win_hi). el = 1 therefore means that ph8 came first and the line is too fast, and the window
reads win_lo = 0, win_hi = 1 only while window_lo < ph8 - ph0 < window_hi. At each rising edge of
clk_lg the logic reads what the latches took at the previous one.

**Arbiter.** At each input edge the arbiter decides on e = ph8(n) − ph0(n+1), taken in front of
the trims: early = 1 when e plus the case's arbiter noise lies below the case's arbiter offset
(both 0 unless given). The noise is Gaussian, drawn anew for each decision from a fixed seed. The sampler's
latches take the decision at clk_lg + sample_delay with the samples, and the logic reads it at the
next rising edge of clk_lg.

**Rail comparators.** At each rising edge of clk_lg, before the logic reads its inputs, each of
the four comparators compares vctrl with its threshold from blocks.txt plus the case's own offset.
rail_lo and near_lo assert below their thresholds and release above the threshold plus the
hysteresis; near_hi and rail_hi assert above theirs and release below the threshold less the
hysteresis.

**Logic.** Before time zero `dll_ctrl` is reset by two clock pulses with rst_n low. At time zero
rst_n is released and enable is raised, with band_override and band_forced as the case needs.
hold, en, band and the trim codes act on the line, the pump and the detector as soon as the
logic changes them. A case can force an offset code with offset_override at enable. In a start whose
band_override is cleared after the first clk_lg edge, offset_override is cleared with it, and
otherwise it is held for the whole run.

## Figures

| figure | how it is found |
|---|---|
| cold_lock_us | cold start at 2.4 GHz with vctrl at 0 V, time from enable to the rise of lock, the offset calibration included; a start that has not locked within the 10 us bound, or ended in a refusal, prints the bound, which misses the row |
| bands_rejecting_false_lock | for each band, a start with band_override and band_forced = b at enable, band_override cleared after the first clk_lg edge, vctrl at 0.25 V, at 4.8 and 2.4 GHz; the band counts when both runs end after 10 us with lock set, the error inside the window, vctrl between rail_lo_v and rail_hi_v and no refusal |
| unlocked_points | cold starts from 2.4 to 4.8 GHz in 50 MHz steps (49 points) that do not end after 10 us with lock set, the error inside the window, vctrl between rail_lo_v and rail_hi_v and no refusal |
| bw_min_mhz, bw_max_mhz | f_bw = Icp (dD/dV) / (2 pi C D) over every band and every vctrl from 0.25 to 0.45 V in 1 mV steps where 1/D lies from 2.4 to 4.8 GHz, with Icp the mean of I_up and I_dn |
| bw_ratio | the highest f_bw / f_in over the same points, with f_in = 1/D |

The error inside the window (window_lo < e < window_hi, with e = ph8(n) - ph0(n+1)), with the lock
bit set, vctrl between rail_lo_v and rail_hi_v and no refusal, is what the model calls lock to
one period. A railed end or a refusal is never lock. If the cold start at 2.4 GHz does not lock within 10 us, or no band
has a lock point in the range, `figures` leaves that figure out, says why and exits with 1.

`band` runs the cold start at one frequency on a line table that may hold only some bands, and
prints `band = N`, the band at its last clk_lg edge, and `cold_offset_code = N`, the offset code
in use there, from −127 to 127. The lock bench starts the transistor loop from both. A cold start
that ends in a refusal stops `band` with an error. When the search reaches a band that the table
does not hold, it prints `band_needed = N` and exits with code 3. The lock bench measures that
band and asks again. It first does the same for the three nominal cold starts of `starts`, so it
measures only the bands that they visit, and it ends in the band that the model bench's cold
start at 4.8 GHz would reach on the same rows.

`starts` runs the nominal cold starts at 2.4, 3.6 and 4.8 GHz for 10 us each on a line table
that may hold only some bands, and prints where each ends as three figures, for example
`start_4p8_band`, `start_4p8_vctrl_v` and `start_4p8_zone` (and `2p4`, `3p6` in the same way). The
zone places vctrl against the nominal assert thresholds of blocks.txt, with no comparator
offset.

| start_*_zone | vctrl |
|---|---|
| -2 | below rail_lo_v |
| -1 | from rail_lo_v to below near_lo_v |
| 0 | from near_lo_v to near_hi_v, the clear zone |
| 1 | above near_hi_v to rail_hi_v |
| 2 | above rail_hi_v |

It also writes one line a start to its error output, with the lock bit. A missing band is
handled as in `band`, with `band_needed = N` and exit code 3. The model and lock benches print
the nine figures after the tables and write them to loop.log. No row reads them.

Every run stops at its end time or at a bound on the count of events (16 a shortest input period,
plus 10,000), and a run that reaches the bound is an error.

## Logic bench

The logic bench (`tests/logic/run.sh`) closes the model around the Verilated logic at the
typical corner. It runs on the tables committed in `tests/cases/logic`, since it checks the
logic's sequencing and not a corner. `make logic-tables` measures line.tab, pump.tab and
blocks.txt again with `bench/loop.sh tables` at tt and rewrites them, and should be run after a
change to a block. trim.tab there is a uniform step of 0.40 ps, the largest step that the trim
may have, written as a design input and not measured. You
can also give it a folder that holds the four tables, with the corner and run that they name:

    bash tests/logic/run.sh DIR tt RUN_ID

Each case prints PASS or FAIL with its figures, and the bench ends with `failures = N` and a line
`N passed, N failed`.

Every case counts a refusal and an end with vctrl beyond rail_lo_v or rail_hi_v as a failure.

| case | must end with |
|---|---|
| cold start at 2.4, 3.6 and 4.8 GHz | lock to one period, lock never lost |
| start in each of the 16 bands at 3.6 GHz, vctrl at 0.25 V | lock to one period |
| clock at 0.8 times the line's lowest frequency and 1.25 times its highest, 40 us | cal_fail, lock never set |
| dead clock, 1 us | cal_fail, lock never set |
| 4.8 GHz stepped to 2.4 GHz at 3 us | lock to one period again after the step (R11) |
| detector offset of +2 and -2 ps at 4.8 and 2.4 GHz | lock to one period, lock never lost (R1) |
| clk_lg skew from 0 to 208 ps in 1 ps steps, cold start at 4.8 GHz | lock to one period at every skew (R12) |
| bands 8 to 15, then bands 2 to 15, pass no edge, cold start at 4.8 GHz | lock to one period (R15) |
| delay x1.04 at 3 us (5% supply drop), at 4.8 and 2.4 GHz | lock to one period (R10) |
| delay x1.10 and x1/1.10 ramped from 3 to 8 us (temperature drift), at 4.8 and 2.4 GHz | lock to one period (R10) |
| detector offsets of 0, ±4, ±8, ±12 and ±20 ps, cold start at 2.4, 3.6 and 4.8 GHz, no noise | lock to one period, lock never lost, and the arbiter's view of the residual within the trim table's largest step (R32, R38) |
| offset of +8 ps after lock at 2.4 and 4.8 GHz, no noise | lock never lost, and the offset code within one step (the kept code and its neighbour) from lock to the end (R38) |
| the same with 0.25 ps rms of noise on the arbiter | lock never lost, and the kept code never turns back after lock (a rise to the neighbour followed at once by a fall is a neighbour test) |
| offset of +20 ps after lock at 4.8 and 2.4 GHz with 0.25 ps rms of noise on the arbiter | lock never lost, and no change of the offset code after lock (no neighbour test) |
| offset ramped from +20 to +24 ps and to +16 ps between 5 and 12 us at 4.8 GHz, with no noise and with 0.25 ps rms | lock never lost, and the arbiter's view of the residual within two of the trim table's largest steps |
| offset of +60 and −60 ps at 3.6 GHz, beyond the trim's range, 40 us | cal_fail, lock never set |
| the band and code of a cold start with +8 ps at 3.6 GHz, forced with band_override and offset_override and both cleared after the first clk_lg edge | lock within 40 reads, code within one step of the forced one |
| hold at 0.30 V, a period between band b's delay at 0.25 V and band b + 1's at 0.30 V | lock to one period in band b + 1 after one failed search at most (R10) |
| delay ramped from 3 to 8 us until band b's end of the window lies 10% beyond the period, toward the slow and the fast end, at 4.8 GHz | lock to one period in the next band toward the rail's side, vctrl inside the window (R35) |
| lock point 3 mV inside the slow end (and the fast end) of band 7, near_lo (near_hi) offset by 3 sigma against it, with sigma (0.25 V − rail_lo_v) / 3 and with the rail bench's sigma | lock to one period in band 7 with no step and lock never lost, vctrl inside the window, and the near flag in the status exactly when the lock point lies beyond the offset threshold (R47) |

The supply factor is a 5% drop at 0.78, the worst supply sensitivity that the first line's stage
showed. The temperature factor is the largest move of the line bench's range figures between -40
and 125 C at tt.

The dead-clock case runs `dll_logic` with reg_clk alone and passes through the clock monitor.

On the committed tables the hold case at 0.30 V is a listed miss. Its loop settles in band b at
0.203 V, below the window but above rail_lo_v, and locks there, since no near step moves it any
more (the note on the rail check gives the reason).

On the committed tables, whose grid holds 0.25, 0.35 and 0.45 V only, every case whose loop
leaves that grid ends in a refusal and fails: 29 of the 80 cases in the run of commit 7a1f7d7
(the note on the offset calibration and rail check lists them). A loop in a band that is too fast or too slow runs
vctrl to 0 V or vdd within a few nanoseconds, long before the offset search ends and the rail
flags are judged, so those cases need a line table that reaches both supply rails, not only 0.15
and 0.55 V.

## Unit tests

`make -C model test` runs the tests in `model/tests/` on the hand-written tables in
`tests/cases/model/`. They print a line for each test and end with `N passed, N failed`.

| test | passes when |
|---|---|
| decay | the step response from 50 mV off lock decays with the time constant that Icp, dD/dV and C give, within 5% |
| wrong sign, zero gain | the same check rejects a line whose delay rises with vctrl, and one with no delay gain |
| bandwidth | f_bw over the decay table's window matches the figures worked out by hand from 25 uA, 400 ps/V and 0.5 pF within 1%, lowest at the slow end and highest at the fast end |
| harmonic start | a start in band 15 at 4.8 and 2.4 GHz ends locked in the slowest band that is too fast at the hold level; the hand-written lines are extended straight to 0 V and vdd there, and the ff table's band ends held flat, so that the railing loop stays on the grid |
| dead clock | the logic sees no clk_lg edge and the run ends within its bound |
| offset calibration | an offset of 8 ps on the hand-written tables calibrates to code 19 or a neighbour with the residual within one step; an arbiter offset of 1 ps moves the lock point to within a step of 1 ps; a forced code 19 locks without a search |
| rail comparators | a lock point at 0.26 V stays in band 0 with near_lo set at 0.27 V and clear with near_lo moved to 0.25 V; rail_lo moved to 0.23 V steps a drifting loop to band 1 |
| refusal | a period beyond band 0's slowest delay ends in a refusal; a lock bit with vctrl past rail_lo_v is not lock |
| trim and rail tables | the logic bench's trim table reads a 0.40 ps step; a table with columns at 2.4 and 4.8 GHz gives the delay halfway between them at 3.6 GHz and holds the 2.4 GHz column at 2.0 GHz; blocks.txt without rail thresholds takes the five defaults |
| tables | wrong corner, wrong run, missing column, band or file, unparsed lines, short grids, a trim table missing a code and rail thresholds out of order are refused |

The expected time constant allows for the loop's one-cycle delay. The charge of cycle n moves the
delay of input edge n + 2, so e(n+2) = e(n+1) - g e(n) with g = Icp (dD/dV) / C, and the time
constant is -T / ln z for the larger root z of z^2 - z + g = 0. At g = 0.02 this is 3% shorter
than T / g.

## What the model leaves out

- The delay of an edge is set by vctrl at its input edge, not while it travels down the line.
- The pump currents are taken at vctrl at the start of each interval between events. The
  switches' charge enters only through the transient gain, as a share of the current.
- Phase edges cannot merge. When the band changes, an edge may overtake the one before it, and
  the sampler then reads the later of the two.
- The flag flops, the sampler and the arbiter have no metastability or setup window. A flip
  within the window_lo, window_hi or el_offset point, or at the arbiter's offset, decides on the
  exact time.
- The arbiter is noiseless unless a case gives it Gaussian noise, and the rail comparators are
  noiseless. The comparators see vctrl only at the rising edges of clk_lg.
- The line has no jitter and the supply no noise. The model's static error comes only from
  detector_offset and the mismatch of I_up and I_dn.
- The three-point grid cannot follow the delay's curvature in full. At tt the parabola through
  three points gave a loop bandwidth of 51.1 to 65.5 MHz where the five-point grid of the same
  run gave 44.3 to 68.9 MHz (model figures from build/me/model_tt, tt 25 C), so bw_min_mhz reads
  about 15% high at the fast end of the window.
- Pass and no-pass are decided by the nearer grid point, so the edge of a band's no-pass region
  is only as fine as the line table's grid. Next to a point that passes no edge, the delay is
  held at the passing point's value.
- Supply and temperature act on the line delay alone, through factors that the caller gives.
