# CI run time

CI must end within 45 minutes on 8 cores and use at most 200 CPU minutes (user plus system), so
that it still ends within 100 minutes on 2 cores, and the project aims at 160 CPU minutes so
that the ripple, noise and flow benches and the faults fit beside today's benches. The CPU limit
is not met yet (last sections).

## What failed

A clean-clone run of `.ci/run` on 2026-12-21 (ci3, started 05:42) took 64 minutes of
wall time and 263 CPU minutes on a machine where three whole-loop runs of another worktree ran
at the same time. Its verdict was SIGNOFF FAIL for one cause only: the ff whole loop collapsed at
a sixtieth of the period, ran again at a hundred and twentieth and locked, but the first
attempt's "Timestep too small" in the bench's output voided the run, so the four lock rows had
no value at ff (doc/notes/loop-whole-run.md).

The run after the fixes below (ci4, commit a8a5f7f, started 06:55, alone on the machine)
ended in SIGNOFF OPEN with exit 0, in 48.8 minutes of wall time and 206 CPU minutes (12304 s
user, 59 s system). The machine was 42% busy on average: signoff started the lock bench after the
line and model benches, and the ff lock bench then ran its tables (489 s) and its whole loop
(1711 s) for the last 37 minutes, mostly alone.

The last clean-clone run (ci5, commit c6256d0, started 07:47, alone on the machine) ended
in SIGNOFF OPEN with exit 0, in 44.2 minutes of wall time and 180 CPU minutes (10720 s user,
53 s system), with the same figures as the run before. signoff started the lock bench earlier
this time, and the ff whole loop (1637 s) again ran last.

## Where the time goes

| part | runs in CI | CPU a run | source of the figure |
|---|---|---|---|
| line bench | 6 (three corners, two temperatures) | 8 to 13 min | `build/me/linett`, `build/me/liness` |
| block tables | 7 (model and lock at three corners, logic at tt) | 10 to 17 min | `build/me/m3_tt`, `m4_ss`, `m4_ff` |
| whole loop, tt and ss at a sixtieth | 2 | 17 to 24 min | ci3, lock tt and ss |
| whole loop, ff at a hundred and twentieth | 1 | about 30 min | `build/wholeloop/ff` of the whole-loop rework |
| builds, unit tests, logic cases, model runs | 1 | a few min | |

These are user times on a shared machine with hyperthreads, so each is inflated by the other
runs beside it. The tables are the largest share. A line deck holds about 550 BSIM-CMG instances,
costs about 6 ms a Newton iteration and four iterations a time point, and steps longer than 4 ps
collapse, so a table costs what its simulated time costs (doc/notes/loop-tables.md).

## What was done

- The line table went from four points a band to three, with start-up losses no longer written
  as points that pass nothing, and the sampler table from 20 sweep cycles to 15.
- The line bench went from three points a band to two.
- The whole loop's clock became a smooth source, which saves about 17% of its time points.
- The table step runs two simulations at a time. The lock bench is listed first in the
  configuration, but signoff still started it after the line and model benches.

## Still open

The ff whole loop at a hundred and twentieth costs about 15 CPU minutes more than at a sixtieth,
and the sixtieth collapses on a NaN that a device evaluation returns at -40 C. The specification
allows two shorter runs in place of a whole-loop run that takes too long (a settling run with a
behavioural line fitted at the corner, and ten reference cycles on transistors started in lock),
and those are not built. The three table steps at tt (model, lock and logic) repeat the same
simulations, because no bench shares results with another. Until one of these changes, CI stays
within a few minutes of both limits. The wall time is set by the ff lock bench, whose whole loop
alone takes about 27 minutes, and a run that starts it late ends over 45 minutes.

## Run with the four-tap star

The clean-clone run after the four-tap star, the interpolators and the mismatch bench were added
(ci6, commit 9bf21c1, started 13:00 UTC on 2026-12-21, alone on the machine) took 55.5
minutes of wall time and 337 CPU minutes (20116 s user, 77 s system), and ended in SIGNOFF FAIL
on false_lock_rejected at ff (review R28). Both limits are missed.

| part | runs in CI | CPU a run, from the benches' logs |
|---|---|---|
| star (skew and step table) | 6 (three corners, 1x and 2x) | 11.7 to 15.2 min |
| mismatch, one seed | 3 | 13.0 to 15.8 min |
| lock at tt and ss (tables, model, 200-cycle whole loop) | 2 | about 25 min |
| lock at ff (tables, model, stand-in runs) | 1 | about 12 min |

signoff starts the benches in the order of the rows, so the mismatch and star benches run
before the lock benches, which started 26 to 30 minutes in and set the end of the run. The
whole loop at ff no longer does: the stand-in runs replaced its 27 minutes of analysis.

What would bring the run back inside its limits, not done yet: a lock search in one transient
that steps the held vctrl and resumes instead of restarting each run with a new operating
point and warm-up cycles (each lock run simulates four warm-up cycles for two measured ones), fewer lock runs by starting from the band runs' span, and no repeated tables among the
model, lock and logic benches.

## Cuts after the four-tap run

Every bench still finds its own operating point in its own run, since benches share no results.
A store that let the model, lock and logic benches of one corner share their block tables, and
the star and mismatch benches their nominal lock, was built and withdrawn for that rule. What
was cut instead:

- The star and mismatch benches search their lock point with each interpolator replaced by its
  input stage (`bench/star_loads.sp`), which takes about a third less time a run, and check the
  point once with the interpolators in place (doc/notes/star-benches.md).
- The band search of those benches runs on a small deck of the line and the far tap's two
  phases (`bench/star_band.sp`), 53 to 80 s a search where the light star deck took 205 to 318 s.
- The mismatch bench no longer locks the circuit without offsets before its seeds.
- At doubled wire loads the star bench takes no step table, since no row reads it there.
- The line bench carries one far branch a measured phase, with the other three lumped as in the
  model's tables (8.2 CPU minutes at tt and -40 C in `build/run/line_tt_cold`, alone with four
  other runs on the machine, against about 12 in the clean-clone run before).
- signoff starts the benches in the order of the rows, which put the lock benches last. The
  Makefile now lets every bench start at once (`signoff run -j 24`), and every bench but the
  lock bench runs under `nice -n 10`, so the lock benches' tables and whole loops, the longest
  chain, take the cores first and the rest fill around them.

The settled step table costs more than the one it replaced: each code is held for two periods,
so the star bench's check run simulates 8.75 ns with the interpolators in place, about three
fifths of a star run.

## Run after the cuts

The clean-clone run after these cuts (ci8, commit 3c0c56f, started 18:32 UTC on
2026-12-21, alone on the machine, empty HOME) ended in SIGNOFF OPEN with exit 0, in 38.9 minutes
of wall time and 288 CPU minutes (17179 s user, 76 s system). The wall time is inside the 45
minutes. The CPU time is still over the 200 minutes, so on 2 cores the run would take about 144
minutes, over CI's 120. That stands on the pending list (`ci_cpu_time`).

| part | runs in CI | CPU a run, from the benches' logs |
|---|---|---|
| star, wscale 1 (lock search, check run with the step table) | 3 | 9.8 to 12.3 min |
| star, wscale 2 (skew only) | 3 | 4.3 to 5.7 min |
| mismatch, one seed | 3 | 8.8 to 9.3 min |
| lock at tt and ss (tables, model, 200-cycle whole loop) | 2 | about 8 min of tables and 16 to 19 min of whole loop |

The lock benches finished 31 minutes in, with the tables in 459 to 775 s at normal priority.
The model and logic benches' tables, at the lower priority, took 1950 to 2209 s of wall time.
Seven table sets (model and lock at three corners, logic at tt) and the six line runs are now
the bulk of the CPU. What would bring the run inside its CPU, not done: a cheaper line table (its
three vctrl points each run from their own operating point with their own warm-up edges), and a
lock bench that measures only the band it runs in, which departs from the plan's "the same
script" and needs the model to accept a partial table.

A second clean-clone run after two review mends that change no figure (ci9, commit
721fc89, started 19:22 UTC) ended in SIGNOFF OPEN with exit 0 and every figure equal to the run
before, in 37.4 minutes of wall time and 275 CPU minutes (16424 s user, 70 s system).

## Cost of each bench

A signoff run of commit 5a11e8e in a clone (base, `make test`, started 22:15 UTC on
2026-12-21, 8 cores, with a few short hand runs beside it) had each bench's command wrapped in
`/usr/bin/time` in that clone only. It ended in SIGNOFF FAIL after 53.3 minutes and 366 CPU
minutes (21854 s user, 119 s system), because the three star benches at wscale 1 had not
finished after their 40 minutes, the failure that a clean-clone run of the same commit had
shown before. The CPU of each bench, user plus system:

| bench | runs | CPU a run, minutes | CPU in all, minutes |
|---|---|---|---|
| lock (tables, then whole loop or stand-in runs) | 3 | tt 46.1, ss 49.6, ff 29.0 | 124.7 |
| line | 6 | 9.9 to 15.4 | 76.0 |
| model (tables, then the model) | 3 | tt 19.8, ss 27.4, ff 23.1 | 70.3 |
| mismatch, one seed | 3 | 12.7 to 13.3 | 39.2 |
| star, wscale 2 | 3 | 5.6, 7.0, 7.9 | 20.5 |
| logic (tables at tt, then the cases) | 1 | 19.8 | 19.8 |
| star, wscale 1 | 3 | timed out | |
| builds, unit tests and the star runs up to their time-out | | | 15.7 |

The lock benches' whole loops took 1606 s of analysis at tt and 1181 s at ss, and the stand-in
runs at ff 410 s. Their tables took most of the rest, about 1100 s at tt and 1750 s at ss, where bands
1, 2 and 15 ran again for longer.

## CPU time and load

The same work costs more CPU time on a busy machine. One table deck point (band 5 at tt, 1.55 ns
from its operating point) took 10.0 to 10.3 s of user time alone on a pinned core, 11.0 to 16.9 s
(mean 13.9 s) with six copies on six cores, and 11.6 to 18.3 s (mean 15.4 s) with eighteen
copies on the same six cores. The line bench at tt, -40 C took 440 s with one other core busy
and 675 s in the run above. CPU minutes are therefore quoted with the load they were taken at,
and a 2-core machine, whose own load is two runs, should need less CPU for the same work than
the 8-core run with every core busy.

## Cuts

- The logic bench runs on block tables at tt committed in `tests/cases/logic` and written by
  `tests/logic/tables.sh` (`make logic-tables`), from the lock bench's tables at tt of the run
  above. Its cases pass on them as on its own tables (39 of 39). This removes one table set,
  19.8 CPU minutes above.
- The lock bench measures only the line bands that the model's cold start at 4.8 GHz visits,
  six of sixteen at tt (doc/notes/loop-tables.md). Its tables step took about 500 s of CPU at tt
  on a loaded machine against about 1100 s.
- `make test` runs three benches a core (`signoff run -j` three times `nproc`). The loop benches
  run three simulations at once on eight cores or more, two on four or more, else one, and the
  star and divider benches two or one. Each bench's minutes are sized for two cores with the rest
  of CI beside it: star and mismatch went from 40 and 60 to 75 minutes, lock from 120 to 90. The
  model benches run at nice 5, between the lock benches and the rest (last section).

## Tried and dropped

- Fewer warm-up edges in the line bench. With three in place of five, the line bench at tt,
  -40 C took 359 s against 440 s at the same load, with every delay within 0.03 ps. At ss the
  first edges settle more slowly: at -40 C band 0 ran twice and f_high moved from 6.6786 to
  6.6479 GHz, at 125 C band 0 failed three times with three edges, and with four edges its
  delays moved by 0.9 and 2.1 ps (runs in lw, lw4). The bench keeps five.
- Looser solver tolerances on a table deck point (abstol 1e-10 or 1e-9 with vntol 1e-5, reltol
  3e-3, trtol 10) changed the Newton iterations by under 3%, and an 8 ps step limit took 243
  time points but 5348 iterations against 475 and 1866. noopiter saved a quarter of the
  operating point's iterations, about 5% of a point.
- The star benches' band search at a sixtieth of the period took 10 to 11 s a band run against
  16 s, about 3 CPU minutes over CI, not worth a second step setting.

## Run on two cores

A clean clone of commit 8d10418, the first with the run counts from nproc, ran `taskset -c 0,1
bash .ci/run` (c2, started 23:11 UTC on 2026-12-21, empty HOME, CI=true, a copy of shared
beside it), so that `nproc` read 2: signoff ran six benches at once and each bench one simulation
at a time. Hand runs used the other six cores at times. The run was stopped by hand after 95
minutes, before signoff had judged anything, because by then it could no longer end within
120 minutes:

| benches | started, minutes into the run | ended |
|---|---|---|
| line, six runs | 1 | 22 to 35 |
| model, tt, ss, ff | 22 to 26 | 61, 90, 72 |
| mismatch, tt, ss, ff | 26 to 35 | 52, 61, 64 |
| star at wscale 2, tt and ss | 64, 72 | 77, 90 |
| star at wscale 1, tt, ss, ff, and at wscale 2, ff | 52 to 77 | still running at 95 |
| lock, tt, ss, ff | 90, 90, 95 | still in their tables at 95 |
| logic | not started | |

The lock benches start last on two cores, because signoff starts the benches in the order of the
rows, and their whole loops alone take about 20 minutes of one core at tt and 15 at ss after
their tables. The same work cost less CPU than on eight busy cores: each mismatch bench took 8.8
to 9.4 minutes against 12.7 to 13.3, and the star benches at wscale 2 4.7 and 5.8 minutes
against 5.6 and 7.0. Both cores were busy for the whole run, so it had used about 190 CPU
minutes when it was stopped, with about a third of the work left by estimate (the lock
benches' whole loops and stand-in runs, and the rest of the star benches).

## Run on eight cores after the cuts

A clean-clone `.ci/run` of commit 3d2e17e (c8, started 00:47 UTC on 2026-12-22, empty
HOME, CI=true, a copy of shared beside it, alone on the machine) ended in SIGNOFF OPEN with exit
0 after 48.3 minutes (2896 s) and 313.9 CPU minutes (18748 s user, 88 s system). Every figure
equals the run before the cuts except model_agreement, which the lock band's own latency moved
from 12.56% to 5.60% at tt and from 6.38% to 4.66% at ss (9.45% at ff, unchanged). The CPU of
each bench, from the bench's own log:

| bench | CPU a run, minutes | in all | before the cuts, in the loaded run above |
|---|---|---|---|
| lock | tt 30.9, ss 31.7, ff 16.6 | 79.2 | 124.7 |
| line | 9.0 to 14.7 | 70.5 | 76.0 |
| model | tt 17.7, ss 24.1, ff 19.7 | 61.5 | 70.3 |
| star, wscale 1 | tt 16.6, ss 13.0, ff 16.2 | 45.8 | timed out |
| mismatch | 11.5 to 11.9 | 35.1 | 39.2 |
| star, wscale 2 | 5.1, 6.3, 7.2 | 18.6 | 20.5 |
| logic | under 0.1 | | 19.8 |

The lock benches ended 33 minutes in at tt and ss (whole loops of 1370 s and 1177 s of
analysis), and the model benches, which ran at the lowest priority with every other bench and
have the most work after the lock benches, ended last, 41 to 48 minutes in, with most of the
machine idle in their last minutes. The model benches now run at a priority between the lock
benches and the rest, and the loop benches run three simulations at once on eight cores.

The clean-clone run after that change (c8b, commit ec5522d, started 01:36 UTC on
2026-12-22, empty HOME, CI=true, a copy of shared beside it, alone on the machine) ended in
SIGNOFF OPEN with exit 0 after 43.1 minutes (2585 s) and 313.5 CPU minutes (18720 s user, 90 s
system), with every figure equal to c8. The model benches ended 28 to 38 minutes in, the
lock benches' whole loops (1468 s and 1072 s of analysis at tt and ss) 32 and 33 minutes in, and
the star benches at wscale 1 last, 40 to 43 minutes in. The wall time is inside the 45 minutes,
with little margin.

A third clean-clone run of commit a206875, which changed only docs after ec5522d (c8c,
started 02:21 UTC on 2026-12-22, alone on the machine), ended in SIGNOFF OPEN with exit 0 after
43.3 minutes (2596 s) and 309.6 CPU minutes (18493 s user, 85 s system), with every figure equal
to c8b. The checks below compare against its benches.

## Third round of cuts

Three cuts that leave the figures as they were, and a start order for small machines:

- **Operating points by source stepping.** ngspice's default finds an operating point with a
  direct Newton attempt and then dynamic gmin stepping; on the line decks that took 350 to 700
  Newton iterations, 3 to 4 s, a fifth of a short table point. Source stepping alone
  (`.option gminsteps=0 noopiter`) took about 70 on the same decks and lands on the same
  solution within 0.14 mV at any node. The table decks (`bench/loop.sh`) and the line bench's
  decks (`bench/line.sh`) use it, and fall back to the default where it fails. On bands 1, 8 and
  15 at tt, ss and ff (the model benches' inputs of c8c, run by hand), every tap8 edge
  moved by 0.013 ps at most and a point's Newton iterations fell by 12 to 24%. Band 1 at tt, its
  three points run with each method side by side on one core, took 26.5 s of user time against
  36.9 s. The star decks'
  operating points, which start from fixed tap levels, took 546 iterations against 321 with
  source stepping, about 5% of a light run, and keep the default.
- **The star decks without the sampler's flops** (review R41, doc/notes/star-benches.md): 440
  of the light deck's 1500 transistors drive only the logic, which those decks do not have. One
  light run took 59 s of user time against 76 s with every edge within 0.001 ps.
- **Band 8 as the lock bench's slow pilot** in place of band 15, which no cold start at 4.8 GHz
  reaches: 13 ns of simulated time at tt and ff and 35 ns at ss (doc/notes/loop-tables.md).
- **Every run starts at once.** signoff starts the benches in the order of the rows, which puts
  the lock benches behind the other eighteen runs, so `make test` now starts all of them at once
  (`-j 24`) on any machine, and the three priorities (lock at nice 0, model at 5, the rest at 10)
  give the lock benches the cores first. The benches' own simulations at once still come from
  nproc. Each bench's minutes hold for a 2-core machine with every run started: lock 100, the
  rest 115, logic 60. On eight cores the schedule is the one of the runs above, where `-j 24`
  already started every run at once.

Checks at one corner each, on this machine with the other checks beside them (`signoff sim`
into v, commit 5a69e90): the line bench at ss and 125 C gave f_high, f_low and
overlap_pct equal to c8c and every band delay within 0.01 ps, in 10.2 CPU minutes against
14.0; the model bench at ss gave a line table equal to 0.001 ps and the same six model figures;
the star bench at tt gave the same skew (0.0066 ps) and DNL (0.4900 steps), step_max_ps 3.8442
against 3.8441 and inl_steps 0.8131 against 0.8130, in 10.5 CPU minutes against 16.2, its lock
point 1 uV from the earlier one. The lock bench at tt wrote bands 0, 1 and 2 equal to
c8c and ended its cold start in band 1 again, so its whole loop runs from the same start;
it was stopped in its whole loop to free the machine for the CI run below.

## Run on eight cores after the third round

A clean-clone `.ci/run` of commit c13b5b5 (c8d, started 04:31 UTC on 2026-12-22, empty
HOME, CI=true, a copy of shared beside it, alone on the machine) ended in SIGNOFF OPEN with exit
0 after 34.2 minutes (2053 s) and 249.3 CPU minutes (14883 s user, 77 s system), against 43.1
minutes and 313.5 CPU minutes in c8b. Every figure in the report's values equals
c8c except spacing_err_ps, which the first sampler load copy had moved by drawing another
circuit for seed 1 (doc/notes/star-benches.md, "Sampler load"); the commit after it draws the
same circuit again, and the mismatch bench at tt then gave 9.8889 ps, as before. The CPU of
each bench, from the bench's own log:

| bench | CPU a run, minutes | in all | c8c |
|---|---|---|---|
| lock | tt 28.1, ss 25.9, ff 13.6 | 67.6 | 77.9 |
| line | 7.5 to 11.3 | 56.1 | 68.6 |
| model | tt 13.9, ss 21.5, ff 15.4 | 50.8 | 63.1 |
| star, wscale 1 | tt 11.7, ss 9.6, ff 11.4 | 32.7 | 43.4 |
| mismatch | tt 6.5, ss 8.7, ff 9.5 | 24.7 | 34.6 |
| star, wscale 2 | 4.2, 4.9, 5.5 | 14.6 | 18.4 |
| builds, unit tests, logic | | about 2.8 | |

The whole loops took 1365 s of analysis at tt and 1075 s at ss, about 41 CPU minutes of the lock
benches' 67.6, and the ff stand-in runs 176 and 178 s. The machine was less loaded than in
c8c, since the whole run did less work, so part of each bench's fall is the lighter load
(section "CPU time and load").

The clean-clone run of the last code commit, ef2edcf, after the fix of the mismatch draws
(c8e, started 07:19 UTC on 2026-12-22, alone on the machine, empty HOME, CI=true) ended
in SIGNOFF OPEN with exit 0 after 32.3 minutes (1936 s) and 235.2 CPU minutes (14039 s user,
72 s system). Every figure equals c8c except spacing_err_ps at ss, 6.6102 ps against
6.6096, as in the 2-core run below.

## Run on two cores after the third round

A clean clone of commit e9b78b9 ran `taskset -c 0,1 bash .ci/run` (c2b, started 05:23
UTC on 2026-12-22, empty HOME, CI=true, a copy of shared beside it, nothing else on the machine
but a few file reads), so that `nproc` read 2: every run started at once and each bench ran one
simulation at a time. It ended in SIGNOFF OPEN with exit 0 after 111.1 minutes (6668 s), inside
CI's 120, and 220.0 CPU minutes (13123 s user, 79 s system). Every figure equals c8c
except spacing_err_ps at ss, 6.6102 ps against 6.6096, where the seed's search ended 1 uV from
the earlier point.

| bench | CPU in all, minutes | ended, minutes into the run |
|---|---|---|
| lock | 57.7 (tt 24.1, ss 22.8, ff 10.7) | ff 32, ss 58, tt 65 |
| model | 43.7 | tt 77, ff 83, ss 97 |
| line | 50.8 | 96 to 110 |
| star | 42.8 | wscale 2 by 95, wscale 1 at 105 to 111 |
| mismatch | 21.7 | 98 to 102 |

The priorities did what they were set for: the lock benches took about a third of a core each
from the start and ended first, and the whole loops (2998 s and 2322 s of analysis at tt and ss)
no longer end the run. The benches took 216.7 CPU minutes against 246.5 on eight cores, a ratio
of 0.88, where the first 2-core run, with six runs at once, had shown 0.70 to 0.75: twenty-two
simulations time-sliced on two cores evict each other's caches, so the star benches at wscale 1
took 8.6 to 11.3 minutes against 9.6 to 11.7 on eight busy cores. The run ended 9 minutes inside
CI's limit, a thin margin: a slower machine or a few more minutes of benches would cross it.

## Attempts at the CPU limit

| attempt | section above | clean-clone run after it | CPU minutes |
|---|---|---|---|
| 1 | "What was done" (three table points, two line-bench points, smooth clock) | ci5, before the four-tap star | 180 |
| 2 | "Cuts after the four-tap run" (light lane set, band deck, lumped branches, every run at once) | ci8 | 288 |
| 3 | "Cuts" (logic on committed tables, the lock bench's own bands, counts from nproc) | c8b | 313.5, with the star benches at wscale 1 no longer timing out |
| 4 | "Third round of cuts" (source stepping, the sampler load, band 8 as pilot) | c8d, c8e | 249.3, 235.2 |
| 5 | "Line waveforms kept for the loop capacitor fault" (below) | c8j | 297.5, against 349.6 in c8i before it, with the offset calibration's blocks in every deck |
| 6 | "Run on eight cores after the sixth attempt" (below: the store removed, the line table's levels in one transient, the ripple bench's far lane set, the noise bench's repeated run, the mismatch bench's predicted trim code) | c8k | 398.6, with the store gone, the eight-bit trim and the lock benches' three cold starts |

The best figure is 235.2 CPU minutes on 8 cores (c8e), over the project's 200 and the aim
of 160. Nearly all of it is transistor simulation that a row reads: the two whole loops (about
41 minutes, and the logic first sets its lock bit in cycle 189 of 200 at tt, so the run cannot be
shorter), the model benches' three sixteen-band tables (about 48), the six line runs (56), the
star benches (47), the mismatch benches (25) and the lock benches' own tables and the ff
stand-in runs (about 27). Each cut still open moves a figure:

- Fewer warm-up edges in the line bench moved f_high at ss by 0.5% ("Tried and dropped").
- The line bench's seven unmeasured phase drivers as input gates, as in the table decks, would
  take about an eighth of its transistors, but the drivers' Miller load on the line is part of
  what the range rows measure.
- A coarser step in the star decks collapsed at tt, and a step table with one period a code
  misreads the interpolators (doc/notes/phase-interpolator.md).
- Rerunning only the unsettled points of a table band would save about 4 minutes at ss, with
  the settled points then read from the shorter run.

## Still open

The CPU limit stays missed after four recorded attempts (section above): 235.2 CPU minutes on 8
cores against the 200 that the project holds CI to and the 160 it aims at. It stands on the
pending list as `ci_cpu_time` with that figure. A 2-core run now ends inside CI's 120 minutes,
with 9 minutes to spare.

What could still come off besides the cuts listed with the attempts, not done:

- The star and mismatch benches restart every lock-search run from an operating point with four
  warm-up cycles. A search that steps the held vctrl inside one transient and resumes would save
  part of the warm-up; the bias takes about as long to settle after a step.
- The line table's points each started from their own operating point because the bias settled
  slowly after a step of vctrl. The present bias settles within 0.4 ns, so each band now steps
  its seven levels in one transient, which cut the table's simulated time over tt, ss and ff by
  22% (Loop benches: block tables, One transient a band).
- The star decks' operating points keep ngspice's default method; source stepping took 41% fewer
  of their iterations, about 5% of a light run.
- On two cores every run is time-sliced with twenty-one others, which cost about 15% of CPU
  against fewer runs at once. A machine-wide pool of simulation slots, a few a core, that the
  benches take in turn with the lock benches first, would keep the order without the slicing.

## Run with the jitter benches, the flow and the faults

The ripple bench at both temperature ends of every corner, the noise bench, the flow and the four
planted faults were added after the runs above. A clean clone of commit 2831b35 ran `.ci/run`
(c6f, started 01:06 UTC on 2026-12-23, empty HOME, CI=true, a copy of shared beside it) held to
six cores with `taskset -c 2-7`, because a 2-core run of the same commit (c2f, below) used cores
0 and 1 at the same time. `nproc` read 6 there, so the loop benches ran two simulations at once
in place of three. It ended in SIGNOFF OPEN with exit 0 after 53.8 minutes (3227 s) and 299.6 CPU
minutes (17825 s user, 150 s system). The rows took 2471 s and the faults 669 s, since signoff
runs the faults after the rows. Every figure of a row that c8e also ran equals it, and every fault was caught.

| bench | runs | CPU a run, minutes | in all |
|---|---|---|---|
| ripple | 6 (three corners, two temperatures) | 7.9 to 10.4 | 56.0 |
| lock | 3 | tt 16.1, ss 15.1, ff 7.1 | 38.3 |
| line | 6 | 4.4 to 8.2 | 36.2 |
| star, wscale 1 and 2 | 6 | 6.0 to 7.9, and 2.2 to 3.1 | 29.7 |
| model | 3 | tt 8.0, ss 12.9, ff 8.7 | 29.5 |
| noise | 3 | 8.7 to 9.1 | 27.0 |
| mismatch | 3 | 4.9 to 5.0 | 14.8 |
| flow | 1 | about 7 | 7 |
| fault, loop capacitor (model) | 3 | 7.1 to 10.6 | 25.5 |
| fault, interpolator leg (star) | 3 | 5.6 to 7.0 | 19.4 |
| fault, flow constraint (flow) | 1 | about 10 | 10 |
| fault, logic | 1 | under 1 | under 1 |

The CPU figures are the benches' own `times`, with a sixth of the machine's cores in use by the
2-core run beside them. The run was not repeated on eight cores alone, so the 45 minutes on eight
cores is not measured for this commit. On six cores the rows alone took 41.2 minutes, and the
faults, which run after them, 11.2 minutes more; on eight cores both parts would be shorter, but
by how much is not known. The new benches and the faults add about 143 CPU minutes to the
235.2 of c8e, of which the ripple bench is the largest.

## Run on two cores with the jitter benches, the flow and the faults

A clean clone of commit 2831b35 ran `taskset -c 0,1 bash .ci/run` (c2f, started 01:06 UTC on
2026-12-23, empty HOME, CI=true, a copy of shared beside it) beside the six-core run c6f on the
other cores. The rows ended after 6720 s (112.0 minutes), with the same verdict and figures as
c6f, and no bench reached its minutes. The faults had started when the run was stopped at 115.6
minutes to free the machine for the eight-core run below, so it has no last line. At the fault
runs' CPU in c6f (about 55 minutes), they would have taken about 28 minutes more on two cores,
so the whole run would end near 140 minutes: over the 110 that the project holds a 2-core run to
and over CI's 120. This is a projection, not a measurement.

| bench | CPU in all, minutes | ended, minutes into the run |
|---|---|---|
| lock | 41.4 (tt 17.0, ss 16.5, ff 7.9) | ff 26, ss 49, tt 50 |
| model | 28.8 | tt 59, ff 64, ss 81 |
| star, wscale 2 | 8.1 | 53 to 67 |
| mismatch | 14.0 | 86 to 89 |
| line | 32.5 | 82 to 104 |
| star, wscale 1 | 19.6 | 95 to 104 |
| ripple | 47.5 | 107 to 113 |
| noise | 21.9 | 112 to 113 |
| flow | (flow done in 892 s of wall time) | before the rows ended |

The rows' benches took 213.9 CPU minutes by their own `times`. The ripple and noise benches, at
the lowest priority, ended between 107 and 113 minutes, one to two minutes inside their 115, so a
slower 2-core machine would time them out. What would bring a 2-core run inside 110 minutes is
about a third less CPU: the ripple bench (48 CPU minutes) and the faults (about 55, run after
the rows, so their time adds to the run's end) are the largest new parts.

## Run on eight cores

A clean clone of commit e4e34f2, which changes only docs and make targets after 2831b35, ran
`.ci/run` alone on the eight cores (c8g, started 03:01 UTC on 2026-12-23, empty HOME, CI=true,
a copy of shared beside it). It ended in SIGNOFF OPEN with exit 0 after 32.3 minutes (1940 s)
and 227.5 CPU minutes (13542 s user, 110 s system): 1412 s for the rows and 477 s for the faults,
4 of 4 caught. Every figure equals c6f. The benches' own `times` give 210.5 CPU minutes: ripple
41.8, lock 31.1, line 27.3, star 23.7, model 22.0, noise 18.4, mismatch 12.1 and the faults' reruns
34.1. The same benches took about a third more CPU in c6f and c2f, which ran side by side on one
machine and shared its caches, so CPU figures from runs made side by side are not comparable
with a run alone.

## Release run

`signoff run signoff/jesspinedll.toml --release` ran once on a clone of commit e4e34f2 (started
02:11 UTC on 2026-12-23, `-j 24`, held to six cores while c2f used the other two). It took 46.5
minutes (2790 s) and 261.6 CPU minutes and ended in `SIGNOFF FAIL jesspinedll (not signed off):
2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals`, with
exit 1. The release bars fail an open item, and the two missed rows, spacing_error and
loop_bw_min, are open. Every other row passed, and the faults check passed 4 of 4 in 565 s.

## Run on eight cores with the offset calibration

A clean clone of commit b66cbf7 ran `.ci/run` alone on the eight cores (c8h, started 06:53 UTC on
2026-12-23, empty HOME, CI=true, a copy of shared beside it). It took 61.9 minutes (3713 s) and
389.0 CPU minutes (22997 s user, 344 s system): 2435 s for the rows and 1215 s for the faults,
4 of 4 caught. It ended in SIGNOFF FAIL on three faults of the bench and the logic, mended in
the commits after it: the ss model's near step had no faster band than band 0 (false lock 0,
lock_sweep 5), the ff reference runs' operating point failed in the rail comparators, and the ss
mismatch bench stopped when the arbiter's latch changed inside its last cycle.

The benches' own `times` (CPU minutes):

| bench | c8g | c8h | why it grew |
|---|---|---|---|
| model, 3 corners | 22.0 | 56.8 | the line table's grid has 7 points to reach both rails, where it had 3 |
| ripple, 6 cases | 41.8 | 54.0 | the core carries the trims, the arbiter and the rail comparators |
| lock, tt and ss | 31.1 (3 corners) | 36.2 | the same, and 7 grid points in its bands |
| star, 6 runs | 23.7 | 34.5 | the core's new cells |
| mismatch, tt and ff | 12.1 (3 corners) | 29.7 | each seed is locked at four to seven trial codes |
| line, 6 cases | 27.3 | 30.2 | |
| noise, 3 corners | 18.4 | 22.6 | |
| flow | about 7 | 15.5 | the logic has 3412 cells where it had 1445 |

The faults' reruns took about 20 minutes of wall time, with the loop capacitor fault rerunning
the model bench at three corners. The run is over the project's 45 minutes on eight cores, and
its CPU time is almost twice the 200 CPU minutes. The largest parts are the model bench's seven
grid points over sixteen bands, twice (rows and fault), and the rail comparators, whose slow
nodes every core deck now carries. No cut has been made yet.

A clean clone of commit 581b596, with those faults mended, ran alone on the eight cores next
(c8i, started 07:56 UTC). It took 56.2 minutes (3370 s) and 349.6 CPU minutes (20743 s user,
233 s system): 1855 s for the rows and 1460 s for the faults, 4 of 4 caught. It ended in
SIGNOFF FAIL on one row that was not on the pending list, model_agreement at ff (24.6%), which
was added to the list afterwards. The rows ran 9.7 minutes faster than c8h's because no bench
stalled on a failed operating point, and the faults 4 minutes slower because the model bench at
ss now runs to its end under the loop capacitor fault.

## Line waveforms kept for the loop capacitor fault

In c8i the loop capacitor fault took 24 minutes of the faults' 24: it ran the model bench again at
three corners, and 85% of that bench is the line table, sixteen bands of seven points each,
about 43 CPU seconds a band at tt. The loop capacitor is not in the line deck. The loop benches
now keep each band's waveforms in `build/cache/line/KEY`, where KEY is a hash of the ngspice
version, the deck, its loads and its include, with each included file's contents (and those of
the files that it includes, the kit's models among them) in place of its path. A band whose key
is already there takes those waveforms and measures them as before. A fault runs in a copy of
the project and its build, so the loop capacitor fault measures the pump, detector, sampler,
hold and trim tables on transistors again, with its own loop capacitor in the hold table, and
reads the line from the rows' runs. A patch to the line, the corner, the grid or the timing
changes the key and runs the band again. A clean clone starts with no waveforms kept, so the
rows always measure.

Checked on commit 15c8c56 at tt (build/dev/model_c1, model_c2): the second run took 51 s of wall
time against 551 s, with the same figures and log lines. In the clean-clone run c8j below, the
fault's run took every band from the rows' runs and read loop_bw_max 729.03, 499.32 and
1186.58 MHz at tt, ss and ff, against 120.

## Run on eight cores with the line waveforms kept

A clean clone of commit 69096fd ran `.ci/run` alone on the eight cores (c8j, started 13:40 UTC
on 2026-12-23, empty HOME, CI=true, a copy of shared beside it). It ended in SIGNOFF OPEN with
exit 0 after 44.2 minutes (2653 s) and 297.5 CPU minutes (17652 s user, 201 s system): 1918 s
for the rows and 672 s for the faults, 4 of 4 caught. Every row's figure equals c8i's. The loop
capacitor fault ended 2.3 minutes after the faults started (16 bands at tt and ff and 20 at ss
taken from the rows), against 24 minutes in c8i, so the flow's fault, which builds the logic
again, now ends the run at 11.2 minutes. The run is inside the project's 45 minutes on eight
cores, with 0.8 minutes to spare, and over its 200 CPU minutes. The 2-core run was not repeated
in this session: at the CPU above it would need about 150 minutes, over CI's 120 (a projection,
not a measurement).


## Store of line waveforms removed

The store of line waveforms broke the rule that benches share no results and keep no store of
earlier runs: the loop capacitor fault's model bench read every line band from the rows' runs
(review R49). It was removed in commit 6f30d10, so every band is measured in its own run again,
and the fault measures the whole table on transistors as the rows do. Run c8j's 297.5 CPU
minutes held only with the store; without it the fault costs about 45 CPU minutes more, as in
c8i. The cuts that replace it are in the sections below.

## Cuts in the ripple, star and noise benches

The ripple, star and noise benches were measured at one corner before and after each cut, one bench
run each through `signoff sim` on 2026-12-23, from the schematic with wire loads. The "before" runs
took commit 6f30d10, and the "after" runs the files of commits 38662ad (noise), 04c4a65 (star, a
cut that was taken out again) and c42b7da (ripple). Every run folder is under `build/dev/`. Four
engineers' runs shared the eight cores, so the machine's one-minute load at each run's start and
end is given, and the work removed is counted in runs and in seconds of analysis as well as in CPU
time. Each bench still finds its own band and lock point in its own run.

| bench, corner | cut | figure before | figure after | runs before / after | CPU before / after | load | run folders |
|---|---|---|---|---|---|---|---|
| ripple, ss -40 C | held run on the far lane set | 4.8011 ps | 4.7061 ps | 5 band, 3 light, 1 held / the same | 453 s / 462 s | 3.5 to 5.9 / 6.1 to 8.4 | `ripple_ss_cold_before`, `ripple_ss_cold_final` |
| star, tt (dropped) | first secant step at -129 uA/V | skew 0.0159 ps, DNL 0.4469 steps, monotonic | skew 0.0159 ps, DNL 0.4470 steps, monotonic | 4 band, 3 light, 1 full / 4, 2, 1 | 367 s / 385 s | 2.0 to 4.6 / 5.3 to 8.8 | `star_tt_before`, `star_tt_after` |
| star, ss (dropped) | first secant step at -129 uA/V | skew 0.0242 ps, DNL 0.2665 steps, monotonic | skew 0.0242 ps, DNL 0.2660 steps, monotonic | 5 band, 3 light, 1 full / 5, 4, 1 | 474 s / 494 s | 3.1 to 6.8 / 3.5 to 6.5 | `star_ss_before`, `star_ss_after` |
| noise, tt | first lock point from the band search's run | rj_rms_ps 0.685941 | rj_rms_ps 0.685941 | 7 span, 1 kick / 6 span, 1 kick | 347 s / 407 s | 5.0 to 9.7 / 7.5 to 8.4 | `noise_tt_before`, `noise_tt_after` |

The CPU of the ripple and noise benches rose in the "after" runs although they did less work,
because the machine was busier: the same light run took 32 to 37 s of analysis before and 41 to 56
s after, and the same band run of the noise bench 12 s before and 15 to 26 s after. The ripple
bench's held run took 303 s on the far set against 309 s on the light set, while its light runs
took 1.5 times as long as in the "before" run. The noise span run that was removed took 12.1 s in
the "before" run, 3.5% of that bench.

The ripple "before" run printed every figure and then exited 1, because its script was edited on
disk while it ran and bash read the rest of the edited file. Its CPU is the user time of
`/usr/bin/time` around `signoff sim`, as for every run in the table.

### Ripple

The held run takes about two thirds of a ripple case and is step-limited, so its cost follows the
devices in the deck. The far lane set keeps the far tap as drawn and lumps each phase's three other
branches as the table decks do (doc/notes/ripple-jitter.md). Against the light set at the same lock
point it gave -0.095 ps and +0.007 ps at ss and -40 C (at two lock points 0.7 mV apart), -0.021 ps
at ss and 125 C, +0.026 ps at tt and -40 C and +0.012 ps at ff and -40 C, all inside the 0.1 ps
asked of it. Its held run took 0.62 to 0.75 of the light set's analysis time in the pairs that ran
at similar loads, and a whole case took 345 to 437 s of CPU against 448 to 570 s. The held run took
5.1 to 6.2 CPU minutes a case in CI, so the six cases of a CI run should lose about 8 to 14 of the
ripple bench's 48 CPU minutes.

The rest of a case was checked for waste within the rules:

- Settling. The delay at ph7 of the held run still moves by 0.13 ps from input cycle 6 to cycle
  10 at ss and -40 C (262.72 to 262.85 ps), and by about 0.06 ps over the clean stretch of cycles
  10 to 17. A clean stretch that began earlier would widen the reference and lower the figure, so
  the held run keeps its 10 settling cycles.
- The 3 ns for the supply network and the one measured ripple period are the rules' own.
- Lock search. The ripple bench keeps the shared start slope of -100 uA/V. Its searches took
  three light runs at ss and one at tt and -40 C with either slope, and a search that stops at
  another point inside its tolerance moves the figure by up to 0.12 ps (doc/notes/ripple-jitter.md),
  so a change of start slope would move the row without saving a run.

### Star

At tt the star bench spent 28 s of analysis on its four band runs, 102 s on three light runs and
235 s on the full-set run that checks the lock and steps the interpolator codes. The full-set run
is the table itself and stays. The light search starts its secant steps at -100 uA/V, while the
pump current's slope at tt in band 1 is now -129 uA/V, so its second run overshot and a third was
needed. A start at -129 uA/V in the nominal search reached 0.1 ps in two light runs at tt, with
skew_ps unchanged and dnl_steps 0.0001 steps higher. At ss, where the slope is about -83 uA/V, the
same start took four light runs in place of three and 494 s of CPU against 474 s beside it at the
same load, and inl_steps moved by 0.018 steps. The start slope therefore stays at -100 uA/V, and
`bench/star.sh` and `bench/star_lock.sh` are as they were (doc/notes/star-benches.md). At doubled
wire loads the first light run at tt already lies within the 0.5 ps tolerance, so the start slope
changes nothing there (`star_tt_w2_before`, `star_tt_w2_after`).

Source stepping for the star decks' operating points was not tried. The operating point is 11%
of a light run's Newton iterations (469 of 4261 at tt), 10% of a band run's and 3% of the full-set
run's, so the 41% fewer iterations measured earlier would save about 8 s of the bench's 367. It
would also add a third fallback to the shared run_deck, whose fallbacks the mismatch search tracks
run by run.

### Noise

At tt the noise bench spent 49 s on its four band runs, 37 s on three lock runs and 266 s on the
kick run. The first lock run repeated the band search's run of the chosen band at the hold level
on the same deck, so the search now takes that run's span and starts with its first secant step.
rj_rms_ps and every other line of the log are unchanged. The saving is one span run at tt and ff,
where the chosen band is one of the band search's trials, and none at ss, where band 0 is chosen
without a run of its own.

The kick run is 77% of the bench. It runs 151 input cycles at a two hundredth of the period,
because every kick needs its own cycles and a free edge on either side, and a jitter run needs
200 steps a cycle on this kit. It was left as it is.

### What is left

The cuts of this section remove about 8 to 14 CPU minutes from a CI run, nearly all from the ripple
bench, and a span run from two of the three noise runs. The star bench has no cut. That is far
short of the 100 CPU minutes that the last clean-clone run (297.5) needs to lose. The largest
shares are still the model bench's line table and the lock bench (review R50), which this section
does not touch, and no clean-clone run, on eight or on two cores, has been made with these cuts.

## Run on eight cores after the sixth attempt

A clean clone of commit d69079a ran `.ci/run` alone on the eight cores (c8k, started 22:54 UTC
on 2026-12-23, empty HOME, CI=true, a copy of shared beside it). It took 65.8 minutes (3947 s)
and 398.6 CPU minutes (23588 s user, 328 s system). signoff reported the rows after 2967 s and
the faults, 4 of 4 caught, after 905 s more. It ended in `SIGNOFF FAIL jesspinedll (not signed
off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals`,
exit 2 from make, for one cause only: seed 1 now meets spacing_error at ss (2.92 ps), so
nothing failed under its pending row, which signoff requires to be removed. The row was taken
off the list in the next commit; every other item that failed (loop_bw_min at ss, 23.38 MHz)
stands on the pending list. The run was not repeated on that commit, so a green verdict on it
is expected from the same figures but not measured.

The CPU of each bench, user plus system from the bench's own `times`:

| bench | CPU a run, minutes | in all |
|---|---|---|
| lock | tt 22.1, ss 19.3, ff 16.1 | 57.5 |
| model | tt 14.5, ss 17.8, ff 16.2 | 48.5 |
| mismatch, one seed | tt 14.5, ss 10.6, ff 24.1 | 49.2 |
| ripple | 6.3 to 8.5 | 43.7 |
| line | 4.6 to 7.4 | 35.0 |
| star, wscale 1 and 2 | 7.9 to 9.7, and 2.9 to 3.8 | 35.8 |
| noise | 7.2 to 7.3 | 21.8 |
| fault, loop capacitor (model) | 12.5, 15.0, 13.7 | 41.2 |
| fault, interpolator leg (star) | 6.6, 7.0, 8.5 | 22.1 |

The benches' own figures add to 354.8 CPU minutes; the flow and its fault, the logic bench, the
builds and the unit tests take the rest. Against the review's figures for the run of fc9257a
(272 CPU minutes in simulation with the store), the cuts of this attempt did not make up for
what was added:

- The store's removal puts the whole line table back into the loop capacitor fault (41.2 CPU
  minutes against about 25 with the store).
- The trim's eighth bit adds two inverter stages and two more bank nodes to each of the two
  trims in every deck that carries the core, and the mismatch bench's ff seed spent 24.1
  minutes in 24 lock runs, many of them around a pump current that stays within 0.15 uA of zero
  over about 4 mV of vctrl.
- The lock benches measure the bands of the nominal cold starts at 2.4 and 3.6 GHz as well as
  at 4.8 GHz, so that they can print where each start ends: six bands at ss, nine at ff. The
  model benches measure every band and print the same starts, so moving the print to the model
  bench alone would save most of that.

The line table's single transient a band, the ripple bench's far lane set and the noise bench's
cut each saved what their sections above measured, but those savings are smaller than the
additions. The wall time is over the project's 45 minutes, and the mismatch bench at ff ended
the rows 49 minutes in. No 2-core run was made in this session: at this CPU it would take well
over CI's 120 minutes (a projection, not a measurement).
