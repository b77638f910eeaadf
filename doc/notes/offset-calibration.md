# Offset calibration and rail check in dll_ctrl

Under mismatch the detector and pump leave a static offset of several ps (9.5 ps sigma before
the pump's rework), more than the window flops' lock window of about 8 ps. The model on the CI
run's tt tables with a 9.3 ps offset ended its cold start in cal_fail at 2.4 GHz, and 31 of 49
sweep points never locked (review R32). A railed loop also counted as lock: the logic bench's
temperature drift case passed with vctrl at 0.000 V, and an ff start in band 15 ended with lock,
6.92 ps of error and vctrl at 0.735 V (R35).

`dll_ctrl` now cancels the offset with the two trims in front of the detector, judged by the
arbiter on the detector's inputs, and judges lock only with both rail flags low. The loop model
gained the arbiter, the trims and the four rail comparators, and it refuses a point beyond its
line table's grid.

## Sequence

1. After the band search, hold is released, and after the 8 reads that every band change skips
   the controller waits 16 reads, whatever vctrl does, so that the loop pulls in.
2. The offset search starts from the code in use. Each trial skips 10 reads and takes the
   majority of `early` over 5 more. It steps away from the start code by 1, 1, 2, 4, 8 and so on
   until the majority changes sign, halves the bracket, and ends at the first sign change between
   adjacent codes, keeping the code whose reads are late.
3. A search that runs out of codes without a sign change is a failed search, and the next band
   search follows the rules of a run-out settle limit.
4. Tracking moves the code down when 24 of 32 reads at the kept code are early. Once eight
   windows have passed, it tries the code above for one window after the first window in which
   the kept code read no early decision, keeping it only when 24 of its 32 reads are late.
5. The rail flags and lock are judged only after the search. A rail steps the band toward its
   side and relocks, before or after lock. The near flags step nothing and are shown in STATUS
   (the note on the rail check gives the reason).

## Counts

| count | value | reason |
|---|---|---|
| CalWaitReads | 16 | the CI run's cold start at 2.4 GHz locked 0.18 us after enable, 22 reads after the band search, so the loop was inside the window within the 8 skipped reads; 16 more leave room for a start farther from the lock point |
| CodeSettleReads, CodeReads | 10, 5 | the loop's time constant is 2 to 6 ns and a read 1.7 to 3.3 ns, so the majority falls 2.9 to 4.4 time constants after a change at worst |
| TrackReads, TrackMoveReads | 32, 24 | a dead band of a quarter of the reads either way keeps noise near the balance from moving the code: where a code reads early half the time, a window moves it with a chance of 0.35%, against 3.8% with 16 and 12 |
| NeighbourRounds | 8 | the neighbour is tried at most once in nine windows, 1.12 us apart at 2.4 GHz, and only after a window with no early read at the kept code |
| SettleReads | 700 (was 256, then 640 with seven bits) | a band search, a worst offset search of 17 trials and one relock with its own search fit before a search counts as failed |

The doubling start keeps the trims' excursion within about twice the offset, where a plain
binary search over the nine-bit code (sign and eight bits) first jumps 128 steps (51 ps at
0.40 ps) whatever the offset, and it needs two trials when there is no offset. The worst case,
near either end of the code range, needs seventeen trials, 0.85 us at 2.4 GHz (fifteen and
0.75 us with seven bits of magnitude).

## Results

Every figure below is a model figure from the logic bench's committed tables (tests/cases/logic,
tt, with the uniform 0.40 ps trim table), commit 7a1f7d7 on 2026-12-23, run folder
build/logic-dev/run-7a1f7d7. The bench took 5.9 s of CPU and the model's figures 0.9 s.

| figure | value |
|---|---|
| cold start at 2.4 GHz, detector offset of the tables (−0.11 ps) | lock at 0.337 us, band 6, code 0 |
| cold start at 4.8 GHz | lock at 0.169 us, band 1, code 0 |
| cold start with an offset of −20 ps, 2.4 and 4.8 GHz | lock at 0.887 and 0.444 us, code −50 |
| cold_lock_us, bands_rejecting_false_lock, unlocked_points | 0.3369, 2, 0 |
| model unit tests | 39 passed, 0 failed |

The logic bench ran 80 cases: 49 passed and 31 failed. These passed:

- the cold starts at 2.4, 3.6 and 4.8 GHz, and the starts in bands 3 and 10 at 3.6 GHz
- the dead clock, the static errors of ±2 ps at 4.8 and 2.4 GHz, the clk_lg skew sweep and both
  gap sweeps, the two cases of bands that pass no edge, the supply drops and the x1.10 drifts
- the detector offsets of 0, ±4, ±8, ±12 and −20 ps at 2.4, 3.6 and 4.8 GHz, and +20 ps at
  3.6 GHz, each with the arbiter's residual within 0.40 ps (0.06 to 0.10 ps)
- the code holding after lock with +8 ps at 2.4 and 4.8 GHz, with no noise and with 0.25 ps rms
  on the arbiter (codes 20 and 21 only, the second during the neighbour tests)
- the forced band and code of a cold start with +8 ps at 3.6 GHz, locked at 0.051 us with no
  search

These 29 failed because vctrl left the line table's grid of 0.25 to 0.45 V and the model refused
the run:

| case | vctrl at the refusal |
|---|---|
| start in bands 0, 1, 2, 4 to 9 and 11 to 15 at 3.6 GHz (14 cases) | 0.232 to 0.532 V within 7 ns |
| harmonic starts at 1.55, 1.60 and 1.65 periods at 4.8 GHz | 0.234 to 0.248 V |
| calibration fails at 1.00 GHz and at 9.93 GHz | 0.135 V in band 15, 0.247 V in band 0 |
| relock after 4.80 to 2.40 GHz | 0.225 V, 1 ns after the step |
| temperature drift x0.909 after lock at 4.8 and 2.4 GHz | 0.250 V |
| detector offset of +20 ps at 2.4 and 4.8 GHz | 0.247 and 0.250 V, before the search |
| detector offset of +60 and −60 ps at 3.6 GHz, beyond the trim's range | 0.241 and 0.457 V |
| band 1 too fast at its slow end (hold at 0.30 V) at 4.22 GHz | 0.249 V |
| rail low and rail high after lock at 4.8 GHz | 0.250 and 0.450 V |

The last two failed on the design, not the grid:

| case | end |
|---|---|
| lock at 0.253 V in band 7, near_lo offset by −50 mV, at 2.12 GHz | lock in band 7 at 0.253 V, no step |
| lock at 0.447 V in band 7, near_hi offset by +50 mV, at 2.45 GHz | lock in band 7 at 0.447 V, no step |

## The near thresholds against the comparators' offset

The rail thresholds sit 3 sigma of the comparator's own offset outside the window, 0.20 V against
0.25 V, so sigma is about 17 mV. A near_lo threshold at 0.27 V with an offset of 3 sigma against it
lies at 0.22 V and cannot see a lock point at 0.253 V. To catch it on such parts, near_lo must lie
at 0.253 V plus 3 sigma, about 0.31 V, and near_hi at about 0.39 V, or the comparators' sigma must
fall below about 6 mV. With near_lo_v = 0.31 and near_hi_v = 0.39 in blocks.txt of the table copy
held flat to the rails (see below), all 80 cases passed. This is open until the `dll_rail` bench
gives the thresholds and their spread. With the near steps, the noisy hold cases on that copy
end with the kept code one step up from where the relock's search left it, a single move.

## Tables that reach the rails

A loop in a band that is too fast or too slow for the period runs vctrl to 0 V or vdd within a
few nanoseconds, long before the offset search ends and the rail flags are judged. On transistors
the search then finds no sign change, the failed search starts a band search, and a rail after
the search steps the band. The model can follow this only on a line table that reaches both
supply rails.

The bench was run on three altered copies of the committed tables, kept in the same run folder.
They are model figures on tables that were not measured, and they check only the logic's path.

| copy | line table | bench | bands_rejecting_false_lock |
|---|---|---|---|
| wide | each band's parabola extended to 0.15 and 0.55 V | 65 passed, 15 failed | 4 |
| rails2 | end delays held flat at 0, 0.1, 0.2 and 0.5, 0.6, 0.7 V | 78 passed, 2 failed (the near cases) | 16 |
| rails-near | as rails2, with near_lo_v 0.31 V and near_hi_v 0.39 V | 80 passed, 0 failed | 16 |

On the wide copy the starts in bands 0, 1, 5 to 8 and 12 to 15, the 1.00 GHz case, the step to
2.40 GHz and the −60 ps offset still left the grid, so the extension to 0.15 and 0.55 V alone
will not clear them, and false_lock_rejected will read about 4 bands.

## Testing the neighbour code

Tracking first tried the code above the kept one every ninth window whatever the reads, so with a
+20 ps offset at tt the code sat on the neighbour for one window every 0.63 us at 4.8 GHz (the
design review's reading of the offset calibration). Two more rules were tried in the model on
the logic bench's tt tables at 4.8 GHz over 20 us, with the offset steady at +20 ps or ramped
from +20 to +24 or +16 ps between 5 and 12 us, with and without 0.25 ps rms on the arbiter. The runs were made on 2026-12-23 by a driver outside the repository, which
was not kept, with `dll_ctrl` of commit 6f30d10 for the first rule, of commit e5c7e40 for the
kept rule, and of e5c7e40 with the test's condition inverted for the second.

| rule | noiseless, steady | 0.25 ps rms, steady | ramp to +24 ps | ramp to +16 ps |
|---|---|---|---|---|
| test every ninth window (before) | 61 code changes after lock | 61 | followed, code 62 | followed, code 41 |
| test only after a window with some early reads at the kept code | no change | 62 | not followed, code 51, residual 4.16 ps | followed, code 41 |
| test only after a window with no early read at the kept code (kept) | 62 | no change | followed, code 61 | followed, code 41 |

A kept code that reads some early decisions lies within the noise of the balance, so its upper
neighbour reads mostly early and the test returns. A test is worth making only where the kept
code reads late throughout, which is also the only sign that the offset may have risen past the
neighbour. The second rule removed the wander only where nothing makes the kept code read early,
and it lost the offset as soon as it rose, so the third rule was kept. With a noiseless arbiter
it tests every ninth window as before. The logic bench's cases for both rules' figures are in
the document on the calibration logic.

## Failures met while the logic was built

| failure | cause | fix |
|---|---|---|
| every cold start was refused at its first input edge | a cold start begins at 0 V, off the grid, while hold pulls vctrl up | refuse only while hold is released; under hold the delay is held at the nearest grid point |
| with hold at 0.30 V, a band too fast at its slow end failed three searches in the same band | the failed offset search started a band search over all sixteen bands, which found the same band | a failed offset search now chooses the next search like a run-out settle limit, one band slower when ph8 reads early; the case locks in band 2 after one failed search on the rails2 copy |
| with near_lo at 0.31 V, the cold start at 4.8 GHz with bands 2 to 15 dark ended in cal_fail | the near step went from band 1 to band 2, which passes no edge, and every new search stepped there again | a near step stays used after a failed search until the next lock |

The planted fault tests/faults/logic_period_count_s8.patch still applies at its moved line, and on
a patched copy the clk_lg skew sweep and both gap sweeps fail (34 failures against 31,
build/logic-dev/run-7a1f7d7/bench_fault.log).

The sequencing, clock crossing and d_cosim checks in tests/rtl were brought to the new ports
afterwards and pass, and the logic flow meets timing with the calibration (doc/logic.md,
doc/notes/logic-flow.md). The logic bench's tables were then measured again with the line to
both supply rails (commit 197960f): 80 cases pass, none fails, and the two near cases at a third
of the rail gap stand as listed misses (tests/cases/logic/misses.txt), beside their twins at the
rail bench's sigma, which pass. The whole loop on transistors at tt starts from the model's band
and code and locks (doc/notes/loop-whole-run.md). Not run: noise on the comparators, and
arbiter noise in any case but the two noisy hold cases.
