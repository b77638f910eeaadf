# Mismatch bench of the four-tap star

The mismatch bench (`bash bench/star.sh mismatch`, circuit `bench/star.sp`) gives every
transistor instance of the core, the lane interpolators and the lane clock loads a threshold
offset `delvtrand={agauss(0,0.01,1)}`, that is 10 mV sigma, and runs fixed seeds at 4.8 GHz.
The band is chosen as the calibration chooses it, on a small deck of the line and the far tap.
Every seed then starts from that band's estimate and is brought to the vctrl where its own pump's
mean current into the held vctrl node is zero, first with the interpolators' input stages alone
and then with the interpolators in place, so each seed carries its own detector and pump offsets
(doc/notes/star-benches.md). The figure is the worst of the 32 adjacent spacings (eight at each tap, ph7 to
the next cycle's ph0 included) against period/8, with every code at zero, over all seeds. The
spacings are taken at the interpolator inputs (the tap nodes), each edge paired with its own
input cycle, and averaged over the two measured cycles.

CI runs one seed at each corner. You run 20 seeds at tt, ss and ff with

    make mismatch JOBS=2

## Results

Every figure comes from the schematic with wire loads, one seed in each run (`SEEDS=1`), through
`signoff sim signoff/jesspinedll.toml mismatch --corner X --out build/star/mismatch_X`.

| corner | band | nominal lock | seed 1 lock | seed 1 far-tap error | worst spacing error | at | CPU |
|---|---|---|---|---|---|---|---|
| tt | 1 | 0.2935 V | 0.3552 V | -21.76 ps | 19.02 ps | far tap, ph7 to ph0 | 20.6 min |
| ss | | | | | not run | | |
| ff | 5 | not reached | | | stopped | | |

The ss run was not made, and the ff run was stopped during its nominal lock search (third run,
folder `build/star/mismatch_ff`) to free its core for the interpolator runs.

The clean-clone CI run (ci6, commit 9bf21c1, one seed, folders
`build/signoff/jesspinedll/spec/mismatch/X`) ran every corner:

| corner | band | nominal lock | seed 1 lock | seed 1 far-tap error | worst spacing error | at | CPU |
|---|---|---|---|---|---|---|---|
| tt | 1 | 0.2976 V | 0.3098 V | 9.33 ps | 9.97 ps | lane 3 | 13.0 min |
| ss | 0 | 0.3773 V | 0.4108 V | 4.19 ps | 6.46 ps | lane 1 | 15.8 min |
| ff | 5 | 0.3995 V | operating point failed at 100 and 10 Mohm of shunt | | no figure | | |

Seed 1's lock differs from the first tt run above because the driver, branch and monitor load
were reworked in between (doc/notes/tap-path-matching.md), and with other netlists the same seed draws other offsets.

The clean-clone CI run after the start levels of review R31 and the light and band decks
(ci8, commit 3c0c56f, one seed) gave a figure at every corner:

| corner | seed 1 worst spacing error | CPU |
|---|---|---|
| tt | 9.89 ps | 8.9 min |
| ss | 6.61 ps | 9.3 min |
| ff | 4.71 ps | 8.8 min |

The specification's 3 ps is missed by a wide margin, and the stretch row's 1.5 ps as well.

### What fails

At tt, seed 1's pump drives 3.23 uA of UP current into vctrl with the far tap's ph0 to ph8 error
at -0.06 ps, where the circuit without offsets drives none. The search follows it to zero
current at 0.3552 V, where the line is 21.8 ps short of the period (span 186.6 ps). That shortfall
lands on the spacing from ph7 to the next cycle's ph0, which reads 45.07 ps at the far tap against
26.04 ps, and 42.5 to 43.2 ps at the other three taps. The same run's other 28 spacings lie
between 20.3 and 26.2 ps: the line is locked 2.7 ps a stage short, and the stages and taps
spread by up to about 3 ps about that. Seed 1's own spacings are in
`build/star/mismatch_tt/spec/mismatch/tt/seed1/run5/spacing_*.meas`.

The first development run of the bench, with a stand-in interpolator, gave the same picture:
one of two seeds locked 36.9 ps short (pump 4.9 uA UP at -3.1 ps) and the other 1.6 ps long.

### Cause and what it needs

A pump offset of a few uA is a charge of about 0.7 fC a cycle, and the loop's gain of about 0.15
to 0.3 uA a ps of error turns it into tens of ps of static error. The pump testbench with the
same draws traced it to the pump's current sources: they run near weak inversion, and the
replica loop matches devices that deliver no charge to vctrl, so up and down differ by -25 to
+83% over eight seeds (review R24, doc/notes/pump-mismatch.md). A servo on the pump's own idle
path cut that testbench's static error sigma from 9.5 to 0.9 ps at tt, but in this deck it moved
the lock of the circuit without offsets to 5.5 ps early, so it is not in the design yet.

## Offset calibration

The bench calibrates each seed as the logic would. At each trial code the seed is locked with the
light lane set at its own zero pump current, and its own arbiter on transistors reads which
detector input came first there. The arbiter is read at its winner latch over the lock window's
last cycle, because a lock run holds six input cycles, fewer than a clk_lg period, and the
arbiter's flop only registers that latch. Before the seeds, the bench measures its own trim table
on the nominal cells at 4.8 GHz (`bench/trim_table.sh`, about a CPU minute). `meas calibrate`
keeps the trials and chooses the next code as the one whose delay in that table cancels the last
lock's far-tap error, inside the bracket of codes read so far, and the next lock run starts from
vctrl moved by the table's shift. Until commit e1129c4 it took a guessed step of 0.3 ps for the
first prediction and the measured slope afterwards, which cost about five lock runs a seed
(review R50). The search ends at the first sign change between adjacent codes and keeps the code that
reads late, as the logic does. The full lane set then locks at that code, and the spacings are
read there. A seed whose search runs off either end of the code range, or that finds no lock
point, fails the bench.

Seed 1 at tt with the denser pump (run `build/run/cal_mismatch_tt` of commit 197960f on
2026-12-23, schematic, 12.3 CPU minutes):

| code | far-tap error at lock, ps | arbiter |
|---|---|---|
| 0 | 4.698 | ref first |
| 16 | 1.287 | ref first |
| 22 | -0.055 | fb first |
| 21 | 0.035 | fb first |
| 20 | 0.330 | ref first |

In the clean-clone run c8h of commit b66cbf7 the same seed read 2.03 ps at tt and 2.00 ps at ff
(code 7 after seven trials, far-tap error 0.75 ps), and ss stopped when the arbiter's latch
changed in the last cycle of a lock window, where the bench then averaged it over that cycle.
It now reads the latch at the window's end, and ss gives code 19 after five trials, 0.33 ps of
far-tap error and 3.13 ps of spacing error at tap ta, just over the 3 ps (run
`build/run/cal_mismatch_ss` of commit c759737, 8.0 CPU minutes). The clean-clone run c8i of
commit 581b596 gives the same at tt and ss, and at ff code 8 after seven trials, 0.32 ps of
far-tap error and 1.52 ps of spacing error: its decks start the rail comparators' output
stages, so some lock runs took another path to their points.

The search kept code 20 after five trials. At that code the far tap's static error is 0.33 ps
and the worst of the 32 spacings is 2.03 ps (tap tc), against 3 ps. The arbiter flips between
0.035 and 0.330 ps of far-tap error, which holds its own offset and that of the stages between
the taps and the arbiter. Without calibration the same seed read 9.89 ps at tt with the replica
pump before its rework.

### Search started from the trim table

The runs below are seed 1 at tt and 4.8 GHz as CI runs it (`signoff sim ... mismatch --corner
tt`, one run at a time, schematic), on 2026-12-23. The runs of 6f30d10 and 24d1611 ran from
`git archive` copies of those commits under `build/dev/base` and `build/dev/ab`. CPU time is the
bench's own `times` line, and the user time of `/usr/bin/time` around the whole command follows
in parentheses with the wall time.

| commit | trim cell | search aimed at | code | trials | lock runs | spacing_err_ps | CPU, min | wall, min | folder |
|---|---|---|---|---|---|---|---|---|---|
| 6f30d10 | seven bits | far tap, 0.3 ps guessed step | 20 | 5 | 13 | 2.0281 | 8.8 (8.8) | 12.7 | `build/dev/base/build/dev/mm_before` |
| 24d1611 | eight bits, bit 7 on the first pair | far tap, 0.3 ps guessed step | -65 | 5 | 12 | 1.8528 | 10.0 (10.0) | 10.2 | `build/dev/ab/build/dev/mm_oldsearch_24d1611` |
| e1129c4 | as 24d1611 | far tap, from the table | -65 | 7 | 15 | 1.8595 | 13.2 (13.2) | 16.8 | `build/dev/mm_after_e1129c4` |
| 2d881a6 | eight bits, bit 7 on the second pair | arbiter's inputs, from the table | 51 | 4 | 10 | 1.8883 | 9.9 (10.0) | 14.4 | `build/dev/mm_final_2d881a6` |

Lock runs count every light and full transistor run of the seed. The codes differ between cells
because every added transistor takes a draw, so each later transistor of seed 1 draws another
offset. The seven-bit seed 1 read +4.70 ps at code 0, and the seed of 24d1611 and e1129c4 read
-14.35 ps there, and the seed of 2d881a6 +12.94 ps. On the same cell and draws, the search from
the table ends at the same code as the guessed step (-65, the first sign change between codes
-65 and -64 on the seed's own arbiter), and its spacing_err_ps lies 0.007 ps from it.

The table aimed at the far tap is accurate (code -69 read -0.04 ps), but the seed's arbiter
flipped four codes away, at about -0.5 ps of far-tap error, and the search walked there one code
a trial. The stages between the taps and the arbiter cause that, so the lock runs now record
mon at both trims, and the table aims at the error between the arbiter's inputs. On the cell of
2d881a6 that took four trials for an offset of 12.9 ps (codes 0, 54, 51 and 52), where the
arbiter's inputs read +0.10 ps at code 51 and -0.19 ps at code 52. No run of the old search was
made on that cell, so its saving is shown by the trial count, not by a pair of runs. The cell
was changed again after that run (every bit now spans both pairs of stages), and the mismatch
bench was not run on the final cell.

### 20-seed runs

`make mismatch` ran 20 seeds at each corner on commit c8a7684 on 2026-12-23 (schematic, 4.8 GHz;
tt and ss six runs at a time, ff four, beside other runs on the eight cores; folders
`build/run/mismatch_tt`, `build/run/mismatch_ss` and `build/run/mismatch_ff`). At tt and ss every
seed found a lock point, ended its search at a sign change inside the code range and locked the
full lane set at its code. At ff seed 13 failed, and the bench stopped there as it should; the
other 19 ff seeds had finished, and their spacings were read afterwards from their own lock runs
with the bench's `meas spacing` command, which gives seeds 1 to 12 exactly as the bench printed.

| figure | tt 25 C | ss 125 C | ff -40 C |
|---|---|---|---|
| seeds that lock and calibrate | 20 of 20 | 20 of 20 | 19 of 20 (seed 13 failed) |
| spacing error, mean / sigma | 2.10 / 0.70 ps | 3.12 / 0.99 ps | 1.54 / 0.48 ps |
| spacing error, worst (seed, tap) | 3.73 ps (8, ta) | 5.41 ps (8, ta) | 2.61 ps (8, ta) |
| seeds over 3 ps | 2 of 20 | 10 of 20 | 0 of 19 |
| far-tap static error after calibration, rms / worst | 0.32 / 0.76 ps | 0.46 / 1.10 ps | 0.26 / 0.44 ps |
| offset code, sigma / worst | 36.7 / -79 | 38.9 / 84 | 27.6 / -69 |
| trials a seed, mean | 4.7 | 5.2 | 4.9 |
| CPU time of the simulations | 195 min | 198 min | about 220 min (run times in the seed logs) |

The worst spacing lies at another lane's tap (ta, tb or tc) in 17 of 20 seeds at tt and at ss and
in 16 of 19 at ff; the lane whose taps the detector compares is the worst in the rest. Sigma is
taken over the seeds with n - 1.

What the runs show:

- The calibration works on every seed that locks: the far tap, which is what the arbiter sees,
  ends 0.32 ps rms from its place at tt, 0.46 ps at ss and 0.26 ps at ff. The worst seeds (1.10 ps
  at ss, seed 10) hold the stages between tap and arbiter that the calibration cannot see (the
  arbiter bench's front offset, 0.42 ps sigma at ss) and the arbiter's own offset.
- The spacing row is missed over 20 seeds at tt and ss and met at ff. The part that the loop
  leaves is small; the spacing is set by the other lanes' tap paths, whose mismatch the loop does
  not see (doc/notes/tap-path-matching.md). Seed 1, which CI runs, is a middling seed at tt.
- No seed ran off the code range. The codes' sigma of 37 to 39 steps at tt and ss is about 7.5 ps
  at tt, so 4 sigma (147 to 156 steps) is over the 127 that seven bits of magnitude give, as the
  pump bench's eight seeds said, though the worst of 60 seeds (84) fits (`trim_range`).

Seed 13 at ff failed in its search at code 40: fourteen lock runs alternated between vctrl
0.451792 V, where the pump gave +0.168 uA, and 0.451793 V, where it gave -0.120 uA, and none came
within the bench's target current. Every run at the second level had first failed its operating
point and run again with the rail flag nearest vctrl started on its other side and with 1e7 ohm
of shunt in place of 1e8; every run at the first level found its operating point directly. The
step of 0.29 uA in 1 uV comes with the bench's fallback, not with the 1 uV: the two levels differ
in the shunt (1e7 ohm from a node at 0.45 V draws 45 nA) and in the rail flag's starting side, and
the far tap's error moves by 0.15 ps with them. Which of the two moves the pump was not isolated.
The operating point failed at both levels tried from 0.451793 V up (0.451793 and 0.453309 V),
and at 1e8 ohm the current of +0.168 uA at 0.451792 V, on the slope of about -58 uA/V between
runs 3 and 7, puts the lock point near 0.4547 V, inside that region. Nudging vctrl would therefore
not help. What would: operating points that converge at 1e8 ohm there (the start levels of the
rail comparators and the other latches at ff, as review R31 gave the earlier decks), or a search
that takes every run of a seed on the same fallback once one run needs it. The second is now built in
bench/star_lock.sh: the fallback that a lock run needed is kept for the rest of its search, and
the search starts its bracket again on it.

Seeds 1 to 13 at ff ran again with it (`build/dev/mm_ff13`, 2026-12-23, schematic, seven runs at a
time, 118 CPU minutes). Seed 13 now calibrates: its search at code 40 stays at 1e7 ohm from its
first run and locks at 0.450750 V, code 41 reads fb first at 1e8 ohm, and the full lane set at
code 40 locks at 1e8 ohm at 0.45394 V with 0.285 ps of far-tap error and 1.13 ps of spacing
error. Seeds 1 to 12 give the same codes and spacings as before, except seed 9, whose search at
code 0 needed the rail-flag fallback at its third run and now keeps it: the same code, 18, and
1.50 ps against 1.49 ps. Seeds 14 to 20 were not run again with the change, so the ff set of
20 under it is not complete, and `mismatch_20_seeds` stays on the pending list until it is.
