Design review
=============

The plan was reviewed before design work by working concrete cases through it, and reviewed a
second time against the specification. Each row gives the failing case, how bad it is, the fix
or the reason for none, and the bench or run that covers it now. A row whose cover is a part
not yet built names that part, and the part stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A first-order loop settles to a fixed static error, so a single early/late flop reads the
       same value every cycle. A lock detector that waits for it to toggle never asserts, and
       loss of lock restarts a good loop after 64 reads.
     - Blocks cold start and calibration
     - Two window flops in ``dll_sample`` read ph8 about 8 ps either side of ph0. Lock is 16
       reads inside the window with a one-period pattern, loss of lock 64 reads outside it.
     - Window flops in the sampler design bench. Logic bench cases with a noiseless static
       error of 2 ps either way at 4.8 and 2.4 GHz. The lock bench's ``logic_lock``.
   * - R2
     - The line locks at one period plus the static error e, so the ph7 to ph0 spacing loses
       7e/8. At a 4 ps error that is 3.5 ps of spacing error before any mismatch.
     - Blocks the spacing row
     - The static error is budgeted at 1 ps (pump matched to about 1% at vctrl, symmetric
       detector paths). The mismatch bench re-locks every seed through the transistor
       detector, pump and bias.
     - Lock bench: ``phase_err_ps`` and the ph7 to ph0 spacing in its log. The four-tap
       mismatch bench is not built yet and stands on the pending list.
   * - R3
     - A band search at mid-window picks a band that reaches only half its width past the
       middle, so one target period in three falls outside it and vctrl rails.
     - Blocks range and cold start
     - The search runs with vctrl held near the fast end and keeps the slowest band that is
       still too fast. Adjacent bands overlap, so the period lies inside that band.
     - Model bench: ``unlocked_points``, cold starts from 2.4 to 4.8 GHz in 50 MHz steps at
       every corner. Logic bench cold starts at 2.4, 3.6 and 4.8 GHz.
   * - R4
     - Eight samples span only 7/8 of the line, so between 1.5 and 1.71 periods some sampling
       phases read one run of ones and the search moves toward the harmonic.
     - Blocks false-lock rejection
     - Nine flops sample ph0 to ph8. The rule reads too slow for three or more edges, or two
       edges with el at 0, and holds from 0.3 to 2.6 periods.
     - Sampler design bench. The sequencing check's sweep of the read instant, the logic
       bench's clk_lg skew sweep (one period in 1 ps steps) and ``bands_rejecting_false_lock``.
   * - R5
     - After a harmonic lock, single-band retries stop short of the right band and each step
       starts outside the detector's pull-in range.
     - Blocks false-lock rejection
     - A failed check reruns the binary search with the failing band as upper bound, and
       cal_fail follows three failed searches. See R11 for the limit of this rule.
     - Model bench: ``bands_rejecting_false_lock`` at every corner. Logic bench cases that
       cannot calibrate (below the line, above it, and a dead clock).
   * - R6
     - ph0's driver drove four branches and ph8's one, so ph8 arrived 3.5 ps early and ph7 to
       ph0 came out 3.1 ps short. ph0 also came from the sharp input buffer edge.
     - Blocks the spacing row
     - ph8's driver drives the replica branch and three dummy branches. ph0 comes from a line
       stage after the input buffer, and stage S9 loads ph8.
     - ``dll_core`` and ``dll_line``. Lock bench log (ph7 to ph0 spacing).
   * - R7
     - Far-tap phases also drive the detector and the sampler, 2 to 2.5 fF more than the other
       taps, which is 1.7 to 2.8 ps of skew.
     - Blocks the skew row
     - Every branch end carries exactly two monitor input inverters, real or ``dll_load``
       dummies, at every tap and at the replica.
     - Star bench: the lane clocks' skew at code 0 at every corner (0.0066 ps at tt, 0.0094 ps
       at ss and 0.0049 ps at ff in the clean-clone CI run ci8, schematic), with the
       skew of every tap phase across the taps in its log. The skew row at doubled wire loads
       is in doc/wire-loads.md.
   * - R8
     - Scaling the pump current with the band gives a 7.9:1 bandwidth spread, because the band
       cancels from the bandwidth at lock.
     - Blocks the bandwidth rows
     - Held for the starved stage of the first loop. The capacitor-timed stage of the second
       loop changes the case: its delay gain is nearly the same in every band while the delay
       grows with the band, so the pump current now follows the band bank's weights (R18).
     - The model bench's ``bw_min_mhz``, ``bw_max_mhz`` and ``bw_ratio`` at every corner.
   * - R9
     - At ss, 20 mV of ripple with a delay sensitivity of 0.75 over seven stages gives 4.1 ps
       against the line's share, and the input buffer had none.
     - Costs margin
     - Line sensitivity 0.6 or less at ph7, input buffer 0.5 ps of its own.
     - Ripple bench, not built yet.
   * - R10
     - Cold start at 2.4 GHz with vctrl at the fast end: band k gives 413 ps and band k+1 more
       than 417 ps. The loop locks with 1% of delay left on the fast side, and a 5% supply drop
       slows the line by 3%, so it can no longer reach one period.
     - Drops lock in service
     - The search runs at the hold level, 0.56 vdd since the second loop's bias, which puts it
       38 to 84 mV inside the fast end of the control window (the hold decks of the model
       bench give 0.411 V at ff, 0.389 V at tt and 0.366 V at ss), so the loop keeps that room
       for drift. At ss the deep level costs a gap in the search (R22).
     - Logic bench cases with a supply drop and a temperature drift after lock at 4.8 and
       2.4 GHz. Their delay factors are assumed, not measured (see the README).
   * - R11
     - A loss of lock after the input moved from 4.8 to 2.4 GHz reruns the search with band 0
       as upper bound, so it can only return band 0 and raises cal_fail on a valid clock.
       Drift ratchets the same way.
     - Blocks recovery
     - The failing band bounds the search only when the samples showed a harmonic. Any other
       loss of lock searches all sixteen bands.
     - Logic bench case that relocks after 4.8 to 2.4 GHz. The sequencing check's loss of
       lock that searches all bands.
   * - R12
     - A correctly locked line sampled on its edges reads three edges over s0 to s8 (ph0 and
       ph8 coincide), so a two-edge rule refuses good lock, and a rule that accepts three
       passes a harmonic.
     - Blocks lock detection
     - The one-period check counts edges over s0 to s7 only. One or two edges mean one period,
       three or more a harmonic. The logic bench sweeps the skew of clk_lg.
     - Logic bench: clk_lg skew swept over one period at 4.8 GHz in 1 ps steps. The
       sequencing check's one-period reads.
   * - R13
     - A 20 ps step on the input passes to every phase at once, and the loop corrects only 8%
       of it, so a model with no pump gain still agrees with the transistors within 20%.
     - Leaves the model unchecked
     - The agreement bench steps the loop's own error by displacing vctrl so that ph8 starts
       about 20 ps from ph0 in both loops, and compares the decay as a share of that error.
     - Lock bench: ``step_err_pct``, the transistor loop against the model from the same
       displaced vctrl. ``meas compare`` unit tests with no pump gain and the wrong sign.
   * - R14
     - Spacing error measured at the far tap only is the best case, because the loop cancels
       7/8 of the far ph0 path's error there. Other taps see about twice the variance.
     - Can pass a failing part
     - The mismatch bench includes all four taps with independent mismatch on each tap's
       restoring inverters and reports the worst of the 32 spacings over all seeds.
     - Mismatch bench (``bench/star.sh mismatch``): every seed is brought to the loop's own
       equilibrium with its detector and pump offsets, and the worst of the 32 spacings is
       printed. It found R24 at once: at tt seed 1 locked 21.8 ps short, a spacing error of
       19.0 ps (``build/star/mismatch_tt``). In the clean-clone CI run ci8 seed 1
       gives 9.89 ps at tt, 6.61 ps at ss and 4.71 ps at ff. The row stays on the pending list.
   * - R15
     - At ss and 125 C with a 4.8 GHz input, band 7 held at the hold level swallows the input's
       pulses, so that no edge reaches ph4 and the nine samples would read no edge at all. A rule
       that reads every pattern without three edges as too fast would move the search toward
       slower bands, away from lock.
     - Blocks calibration at ss
     - The lock bench takes a band with no edge at ph8 as too slow. The logic must read a
       pattern with no edge the same way.
     - Line table of the loop benches (``passes`` = 0). Logic bench cases with bands 8 to 15
       and 2 to 15 passing no edge, and the sequencing check's no-edge read.
   * - R16
     - A delay figure paired each start edge with the next end edge anywhere in its window. At
       ss the first two input pulses were lost before the taps, so the first loop's band search
       and its start error read 296.5 ps where the settled line gave 224 ps, and the start
       reported as 88.2 ps fast was 15.6 ps slow.
     - Figure untrue
     - ``meas delay`` chains every edge down the line through its own input cycle, opens its
       window after three edges have reached the end signal, and refuses a window whose delays
       spread by more than 3 ps. The lock bench presets vctrl about 20 ps from lock from the
       line table and logs the start error that it measures.
     - ``meas`` unit tests with a lost first pulse, two pulses lost before the taps and a pulse
       lost inside the window. The lock bench's start error at every corner.
   * - R17
     - The first loop's starved feet and heads ran near weak inversion, so 10 mV of threshold
       moved a stage's delay by 9 to 19% of the spacing.
     - Blocks the spacing row
     - The stage is two half stages of full-drive slvt inverters whose delay is set by ideal
       capacitors, tuned by pass devices that connect capacitors. The line's stage sigma fell
       from 2.23 to 0.43 ps at tt (differential outputs, 20 seeds). The drivers, branches and
       monitor loads added 1.36 ps sigma at the taps against the 0.4 ps that the budget
       leaves them. The phase driver now tapers from its input pair (6, 24 and 96 slvt fins)
       and the branch restores with slvt inverters, which brought the tap path's share to
       0.82 ps at tt and 1.24 ps at ss (doc/notes/tap-path-matching.md). That is still twice
       its budget after the recorded attempts.
     - Line mismatch bench (``make line-mismatch``), tt and ss, and the four-tap mismatch
       bench.
   * - R18
     - The pump mirrored a resistor reference while the delay gain came from the starving
       devices, so the bandwidth spread 4.5:1 over the first loop's corners and bands.
     - Blocks the bandwidth rows
     - The pump reference follows the band bank's weights and Cloop is 0.2 pF. From block runs
       the bandwidth spreads 1.2:1 to 1.4:1 within a corner, and the model gives 51 to 66 MHz
       at tt, 28 to 46 MHz at ss and 91 to 104 MHz at ff on the three-point line tables
       (runs ``build/me/m3_tt``, ``build/me/m4_ss``, ``build/me/m4_ff``). The 2:1 over corners
       is not met (3.8:1), and bw_min at ss is under 30 MHz, because the bank, the tuning capacitors and Cloop scale
       with cscale and the reference with 1/rscale.
     - The model bench's bandwidth rows at every corner.
   * - R19
     - A dead input clock stops clk_lg, so the logic that should raise cal_fail has no clock,
       and the register port on clk_lg cannot even be read.
     - Blocks the report of a failed calibration
     - The register block runs on the host's reg_clk. A clk_lg monitor in that domain shows
       cal_fail and clock_lost and clears lock when clk_lg stops.
     - Logic bench case with a dead clock. The sequencing check's clock stop, clock that never
       starts, and return of the clock.
   * - R20
     - After a band change the first read still shows the samples of the previous band, so a
       last trial band that read no edge took the new band out of lock at once.
     - Drops a good calibration
     - ``dll_ctrl`` ignores the reads for TrialCycles after every band change.
     - Sequencing check case with a no-edge read in the last trial band.
   * - R21
     - Under band_override the detector's enable rose at time zero, so the detector saw the
       pulses that the line loses while it starts, and their UP pulses swept the preset start
       error away at ss before the first clean cycle.
     - Leaves the model unchecked at ss
     - en rises at the first clk_lg edge after the start, eight input cycles in, while hold is
       released at once. The lock bench also starts the detector's enable latch closed, which
       stands in for a reset that the latch lacks.
     - Lock bench: start error and ``step_err_pct`` at ss.
   * - R22
     - At ss the hold level (0.366 V) lies 84 mV inside the fast end, and band 1 at that level
       is slower than band 0 at the window's slow end (about 273 ps against 271.6 ps). A cold
       start at 3.55 GHz kept band 0, which cannot reach the period, and ended in cal_fail
       after three identical searches.
     - Blocks lock_sweep at ss
     - A search whose band is still too fast (ph8 early) when the settle limit runs out is
       followed by a search of the bands above it, which ends one band slower. Raising the hold
       level instead would leave almost no drift room at ff, where the same ratio of vdd gives
       0.44 V (R10). On the ss tables of run ``build/me/m4_ss`` the model then locks the
       3.55 GHz start in band 1 after one failed search, and unlocked_points goes from 1 to 0.
     - The model bench's ``unlocked_points`` at ss; sequencing checks "settle limit with ph8
       early restarts the search" and "search bounded to bands 6..15".
   * - R23
     - At ff (-40 C, 0.735 V) the whole-loop transient collapses at 0.11 to 0.14 ns with a
       sixtieth of the period, where a device evaluation turns NaN at an accepted time point.
       The bench ran it again at a hundred and twentieth, but the first attempt's message voided
       the run, so CI had no ff lock figures.
     - Leaves the ff lock rows without a figure
     - The ff run uses a hundred and twentieth from the start, and a collapse stops the run.
       The NaN's source, in the device model or the simulator, is not found, and the run costs
       about 15 CPU minutes more than at a sixtieth (doc/notes/loop-whole-run.md). Its
       analysis took 27 minutes, over the 25 that a whole-loop run may take, so ff now runs
       the specification's two stand-in runs: the model's settling run with the Verilated
       logic, and 16 input cycles on transistors started in lock and from the displaced
       start.
     - The lock bench at ff (stand-in runs, 409 s against 3213 s of CPU before).
   * - R24
     - The pump's source and sink are matched by an amplifier around a replica branch, while
       the output pair is other devices. At about 2 uA a fin those devices sit near weak
       inversion, so 10 mV of offset moves each by 20 to 40%, and during the reset overlap of
       the detector's pulses the difference lands on vctrl every cycle. With seed 1's offsets
       the pump gave a mean 3.2 uA at the nominal lock point, and the loop settled 21.8 ps
       short, which the ph7 to ph0 spacing takes.
     - Blocks the spacing row
     - The match must come from feedback on the devices that deliver the current, not from a
       replica. A first servo on the pump's own idle path cut the static error's sigma from
       9.5 to 0.9 ps in the pump testbench, but in the four-tap deck it locked 5.5 ps early
       without offsets and it changes the pump table and the gain. A later servo through a
       steered idle bus (attempt 7) locked the star deck 0.49 ps late and gave 1.86 ps of
       spacing error at tt with seed 1, but the whole transistor loop with it did not lock at
       tt or ss (ph8 63 ps and 27 ps early after 200 cycles), so the design keeps the replica
       pump (doc/notes/pump-mismatch.md). Open.
     - Mismatch bench at every corner.
   * - R25
     - With every wire load doubled, band 0 at ss spans 229.6 ps at 0.45 V, 21 ps over the
       period at 4.8 GHz, so the star deck found no lock point inside the control window.
     - Costs the range margin at ss with long wires
     - The search follows vctrl up to 0.55 V and logs a lock point outside the window. The
       range rows at doubled loads are in doc/wire-loads.md.
     - Star bench at ss with ``wscale=2``; line bench with ``wscale=2``.
   * - R26
     - The window flops' delays are an RC against a transistor edge, so they leave their 6 to
       11 ps range with passives against transistors: 5.0 ps with ss transistors and passives at
       0.8, 11.5 ps with ff transistors and passives at 1.2.
     - Narrows or widens the lock window
     - None yet. The lock bit still asserts at the nominal static error. The case stands on
       the pending list.
     - Divider and sampler bench at the crossings (doc/notes/corner-crossings.md).
   * - R27
     - At ff and -40 C the star deck's operating point failed at some vctrl levels, with the
       inner nodes of transistors wired as capacitors reported singular.
     - Leaves the star rows without a figure at ff
     - The star deck shunts every node to ground through 100 Mohm, and a failed operating point
       runs once more at 10 Mohm and is named in the log. The retry moved the nominal pump
       current at ff by 0.26 uA, about 0.4 ps of static error. The cause was later found
       elsewhere (R31): with the start levels of R31 no run at 100 Mohm needed the retry.
     - Star, interpolator and mismatch benches at ff.
   * - R28
     - On the ff tables measured after the tap path's rework and the interpolators' input
       stages, the harmonic start in band 11 at 4.8 GHz rails vctrl at 0.735 V with the line
       about two periods long, and the searches that the failed check starts go to bands 14, 13
       and 12, slower instead of faster, so the logic ends in cal_fail.
     - Blocks false_lock_rejected at ff
     - Fixed in the logic. The loop model holds band 11's delay at the fast rail at 1.6
       periods, where s0 to s7 count two edges, so the harmonic went unseen, and the settle
       limit's rule for a band too fast at its slow end sent the search slower. A settle loss
       with three or more edges over s0 to s8 now searches faster, as a harmonic does, and the
       slower search needs fewer than three. The model now rejects false lock from all 16
       bands at tt, ss and ff (clean-clone CI run ci8, model).
     - The model's test "band 11 start at 4.8 GHz on the ff tables", which fails on the earlier
       logic, and the model bench's ``bands_rejecting_false_lock`` at ff.
   * - R29
     - The line bench paired each tap8 edge with the tap0 edge just before it. When a band came
       out slower than the bench predicted, its line was longer than the input period and tap8
       was paired with the next cycle's tap0: at ss, -40 C with doubled wire loads band 0's
       slow end read 3.10 ps instead of 279 ps, and band 1 then failed.
     - Wrong range and overlap figures without an error
     - The bench writes every line phase and chains tap8 to its own input cycle through ph1 to
       ph8, then takes off the ph0 tap's latency from the same ph0 edge
       (doc/notes/line-bench-pairing.md).
     - Line bench at ss, -40 C, wscale 2 (run ``build/run/line_ss_cold_w2``).
   * - R30
     - The star bench took the interpolators' step table with each code held for one period.
       The first output edge after a code change had not settled, and the steps into codes 8,
       16, 32, 48 and 0 read short or negative (tt: -0.81 ps into code 0, DNL 1.25 steps).
     - False misses of pi_monotonic and pi_dnl
     - Each code is held for two periods and the step is read from the last rising edge of the
       hold. The second and third edges after a change agree within 0.013 ps at tt and 0.089 ps
       at ss. The cell was not at fault and did not change (doc/notes/phase-interpolator.md).
     - Star bench at tt, ss and ff (monotonic, DNL 0.49, 0.25 and 0.33 steps, runs
       ``build/run_star/t1_star_tt``, ``star_ss`` and ``star_ff`` of the branch that made the
       change).
   * - R31
     - Under offsets the star deck's operating point failed at ff for seeds 1, 3 and 5 of six,
       at 100 Mohm and at 10 Mohm of shunt. Every sense flop of the sampler starts on its
       metastable point, because clk_lg is high at time zero, and the transistor model limits
       no Newton step, so the fallback methods succeed or fail on small details.
     - Leaves spacing_error without a figure at ff
     - The deck started the sampler decided and starts the taps and lane clocks low, the levels
       that the nominal operating point reaches, and releases them at the first time point. No
       cell changed (doc/notes/mismatch-operating-point.md). Since R41 the star decks carry the
       sampler without its flops, so only its output nets are given a level.
     - Mismatch bench at ff: all six seeds converge, and seed 1 gives 4.63 ps of spacing error
       (run ``build/run_ffop/mm_ff`` of the branch that found the cause).
   * - R32
     - The pump's offset under mismatch was larger than the window flops' lock window of about
       8 ps. The replica pump's static error had 9.5 ps sigma in its testbench, and in the
       four-tap bench (commit 5a11e8e, tt) the far tap read +9.2, -49.5, -5.8, +14.8 and -4.5 ps
       for seeds 1, 2, 3, 4 and 6, while seed 5 found no lock point. On the model, seed 1's 9.3
       ps left a cold start in cal_fail and 31 of 49 sweep points unlocked.
     - Blocks calibration on about 40% of parts, and the spacing row everywhere
     - The pump's source and sink run at two to four times their former density, the idle
       buffer carries half the pump current so that its offset cannot rail it, and the replica
       amplifier is rebalanced (doc/notes/pump-mismatch.md, attempt 8). Over eight seeds every
       seed now finds a lock point (two of eight found none before), and the static error's sigma
       falls from 23.0 ps over the six that locked to 10.7 ps at tt (worst -20.6 ps), from 16.3
       to 9.3 ps at ss, and reads 7.1 ps at ff. The loop then
       cancels what is left: an arbiter (``dll_arb``) compares the two detector inputs ahead of
       two trims (``dll_trim``, sign and seven bits of magnitude), and the logic searches the
       code on the arbiter's majority after the loop settles and tracks it afterwards
       (doc/notes/offset-calibration.md, doc/notes/offset-trim.md).
     - Logic bench: detector offsets of 0, 4, 8, 12 and 20 ps of either sign at 2.4, 3.6 and
       4.8 GHz, and one beyond the trim's range. Mismatch bench: each seed calibrated on its own
       arbiter on transistors (seed 1 in CI, spacing_err_ps), and 20 seeds a corner by
       ``make mismatch`` (doc/notes/mismatch.md: all 20 calibrate at tt and ss and 19 at ff,
       where seed 13 failed in the bench's lock search; with the search keeping one
       operating-point fallback it calibrates, but the ff set has not run again in full, so
       ``mismatch_20_seeds`` stays on the pending list). The trim's range against 4 sigma of the static error stands on
       the pending list (``trim_range``).
   * - R35
     - A railed loop counted as lock. At ff a band 15 start at 2.4 GHz ended locked with vctrl
       at 0.735 V and was counted as rejecting false lock, and the logic bench's drift case
       passed with vctrl at 0 V. The line table clamped the delay beyond its grid.
     - false_lock_rejected unsupported
     - ``dll_rail`` holds four comparators with hysteresis on a ladder from vdd (rail_lo and
       rail_hi at 0.168 and 0.546 V at 0.7 V, near_lo and near_hi at 0.322 and 0.378 V). Lock
       needs both rail flags low, and a rail before or after lock steps the band toward its
       side and relocks. The line table now reaches both supply rails (0, 0.15, 0.25, 0.35,
       0.45, 0.55 V and vdd), and the model refuses a point beyond it. A railed end or a refusal
       counts as a failure in every model figure and logic bench case.
     - Logic bench cases of a loop that rails low and high after lock. Model bench:
       ``bands_rejecting_false_lock`` at every corner. Rail bench at tt, ss and ff at both
       temperature ends and at tt at both supply ends (doc/notes/rail-check.md).
   * - R37
     - A capacitor bank's step scales about 2:1 from ss to ff while the offset scales with the
       reset pulse, so a six-bit code of 0.5 ps steps at ss covers about 15 ps at ff, against
       about 27 ps needed there.
     - Parts left uncalibrated at ff
     - The code has a sign and seven bits of magnitude, eight bits in all, and each trim's bank
       is nmos switch fins whose own channel is the capacitor. The trim bench gives a largest
       step of 0.35 ps (ss, 125 C) and a range of 23.3 ps (ff, -40 C) to 32.5 ps (ss, 125 C).
       4 sigma of the static error after the pump's rework is 42.7, 37.1 and 28.5 ps at tt, ss
       and ff, so the range is still short, though the worst of eight seeds (20.6 ps) fits.
       Open: an eighth bit of magnitude would double the range.
     - Trim bench at tt, ss and ff at both temperature ends (ff 125 C: largest step 0.294 ps,
       range 27.4 ps), the pump note's eight seeds, the 20-seed mismatch runs
       (doc/notes/mismatch.md), and ``trim_range`` on the pending list.
   * - R38
     - Balancing the arbiter's decisions never ends in a noiseless run, since every read at one
       code says the same. A rail check that waits for vctrl inside the window blocks the
       calibration of the parts that settle just outside it, and a comparator with 14 mV
       sigma at the window's end flags 41% of them.
     - Cold start and lock_sweep fail on real parts
     - The calibration starts a fixed count of reads after hold is released, whatever vctrl
       does, and ends at the first sign change between adjacent codes, so the residual is one
       step at most. The rail flags and the window are judged only after the search. The rail
       thresholds lie outside the window by 3 sigma of their own offset, with 6 mV of
       hysteresis, at every corner, temperature end and supply end (smallest margin 4.6 mV,
       rail_lo at ff and 125 C).
     - Logic bench offset cases (noiseless, and one with 0.25 ps rms of arbiter noise),
       ctrl_tb's scripted arbiter, and the rail bench.
   * - R39
     - The search can leave the lock point at an end of the control window, where the three-
       point line table took its slope from one side. A whole loop locked 1.7 mV inside the slow
       end drifted 3.6 ps over 12 cycles.
     - Lock and static error at the window's ends
     - The line table takes the window ends' slopes from both sides. A near step toward the
       centre was built and then dropped, because no near thresholds inside the window leave a
       clear zone wider than a band step (R47). The model was made true near both ends instead:
       the pump's transient gain and the transistor divider's first clk_lg edge. Near band 4's
       slow end at ff the table's slope reads about 20% low below 0.27 V, where the parabola
       through 0.15 V is blended in (doc/notes/loop-window-ends.md). The cause of the collapsed
       time step in the first run was not looked into.
     - ``make window-ends`` at ff and tt (reference runs 20 mV inside each end against the
       model, 5.0 to 21.6%); ss stands on the pending list as ``window_ends_ss``. Logic bench
       cases of a lock point at 0.26 V, 10 mV inside the slow end, with near_lo set and clear, which lock
       with no step. model_agreement at every corner in CI (run c8k: 8.9%, 3.3% and 1.9%).
   * - R40
     - The lock bench's model took ph0_latency_ps as the mean over the table points of all
       sixteen bands (100.2 ps at tt), while the lock band's own is 70.9 ps at tt (band 1),
       93.0 ps at ss (band 0) and 62.2 ps at ff (band 5). The model's first correction then
       came one input cycle after the transistor loop's.
     - Inflates model_agreement
     - The lock bench measures the bands that its cold start visits and gives its model the
       lock band's own latency. On the tables and whole loops of one signoff run of commit
       5a11e8e (base, started 22:15 UTC on 2026-12-21), step_err_pct falls from 12.56%
       to 5.60% at tt and from 6.38% to 4.66% at ss (model against schematic). The model bench
       still takes the mean over all bands, since its cases run in every band.
     - Lock bench: ``step_err_pct`` at every corner.
   * - R41
     - The star, interpolator and mismatch decks carried the sampler whole, though its sixteen
       sense flops and twelve output latches sit two inverters behind the far tap and drive only
       the logic, which these decks do not have: 440 of the light deck's 1500 transistors, about
       a quarter of every run's device evaluations.
     - CI time
     - The benches read a copy of the cells in which each sense flop of dll_sample is replaced
       by its input pair's gate load and each output latch is left out; the bench stops unless
       28 instances were replaced. The whole-loop bench keeps the whole sampler. On the inputs
       of one light run at tt, every far-tap edge moved by 0.001 ps at most and the pump's mean
       current by 0.01 nA. A first copy drew the mismatch offsets on the copy, which moved every
       later transistor's draw and gave seed 1 another circuit (15.67 ps of spacing error at tt
       against 9.89); each replacement now draws once for every transistor that it replaces
       (doc/notes/star-benches.md, "Sampler load").
     - Star bench at tt, and the mismatch bench at tt (9.8889 ps, as before), against the
       clean-clone run before the change (doc/notes/ci-run-time.md).
   * - R42
     - The noise bench gave no figure at any corner. The idle pump's 15 to 23 nA through the
       10 Mohm hold moved vctrl by 150 mV or more (0.44978 V set read 0.2998 V at tt, and ss
       never reached the 0.377 V that it locks at). The reference cycles ended a cycle late, and
       each kick on vctrl left a step that lasted 2 us and spoiled every later kick (the
       half-charge twins read 1.0006 and 1.0019 of their full kicks).
     - Blocks random_jitter
     - vctrl is held by a stiff source at the lock level in every run and leaves the kick run.
       Its noise (the pump's current density, on for the 40 ps pulse and idle for the rest of
       the cycle) is taken through the loop capacitor's transfer, i_n/(2 pi f C), times the
       delay's slope against vctrl from a 5 mV step in the same run. The reference cycles end
       before the first kick, every kick has a free edge either side for its baseline and its
       return check, and the linearity twin sits on the stage output at three times the charge
       (doc/notes/noise-estimate.md).
     - Noise bench at every corner: 0.685, 0.530 and 0.770 ps rms at tt, ss and ff (estimate,
       schematic, runs ``build/run/noise_CORNER`` of commit 6a4e31f on 2026-12-23), twins 0.467
       to 0.536. The jitter tool's test of a kick that does not return
       (``tests/cases/meas/rjitter_no_return.txt``) must fail.
   * - R43
     - The noise bench's bias points held the clock at dc, so the kicked stage's drivers carried
       8 to 72 nA against about 196 uA at their edge, the stage's density was a flat
       4.12 pA/rtHz of triode thermal noise, and its flicker was missing. One slice held both
       pads at 350 mV, a state that the line never visits.
     - Estimate untrue in kind (the line's share about 1.3 times low in rms)
     - Bias points come from the last cycle of the locked transient: each of 25 devices is run
       alone with ``.noise`` (without KLU) at about 34 points, dense at its own edges, and 42
       kicks across the edges give the sensitivities. Flicker adds coherently over the cycle and
       white noise in power. The bench prints each source's share and the flicker share.
     - Noise bench's share table (flicker 18.8, 19.3 and 10.8% at tt, ss and ff). The stage's
       pull-down held at its mid-edge point gives 15.3, 6.3 and 4.5 pA/rtHz at 1, 10 and
       100 MHz at tt, against 2.19, 2.08 and 2.07 weighted along the cycle
       (doc/notes/noise-estimate.md).
   * - R44
     - The ripple bench ran each corner at its own temperature alone, and ss at -40 C is worse
       (about 4.9 ps by a supply step in the band that the search keeps, 5.6 ps in the next).
       Each corner cost two held runs of 22.4 ns.
     - Thin margin at a temperature end that the specification requires
     - The locked limits run ripple_jitter at -40 and 125 C at every corner. One held run a
       case: a clean stretch of the divider's eight cycles, the ripple switched on, 3 ns for the
       supply network, then one ripple period of 48 input cycles (17.03 ns). The ripple and
       star benches share their lock search (``bench/star_lock.sh``). ``make ripple-bands`` also
       runs the next slower band at both temperature ends. The line's supply sensitivity is not
       lowered yet.
     - Ripple bench at six cases: worst 4.83 ps at ss and -40 C (schematic, run of commit
       4a06f13 on 2026-12-23, ``build/run/ripple_bands/ss_-40``). The margin under 25% there and
       in the next bands (5.33 ps at ss -40 C, 5.55 ps at tt -40 C, 5.70 ps at tt 125 C) stands
       on the pending list as ``ripple_margin`` (doc/notes/ripple-jitter.md).
   * - R45
     - The pump reference fault missed only at ff (158 MHz against 120), so only ``--release``
       planted it, and the logic fault was caught by one skew of one sweep (209, 113 ps), since
       the slip shows only when the sample falls between ph0 and ph8.
     - Faults that CI never plants, or that a change of tables can stop catching
     - Every fault is planted in every run. A logic-bench case holds the loop at a static error
       of 3 ps either way and steps the clk_lg skew 0.25 ps at a time across the gap. The pump
       reference fault is replaced by the loop capacitor entered at a tenth, which misses
       loop_bw_max by 3.9 times or more at every corner. Two band-bit swaps, tried first, stopped
       the model bench at ss without a figure and were not kept (doc/notes/faults.md). The
       second circuit fault draws the interpolator's late weight-4 leg at half width, and the
       fourth constrains the logic's clock at the input clock.
     - The four ``[[fault]]`` entries, rerun at every corner of their rows in every signoff run:
       logic_bench 2 failures against 0, loop_bw_max 651, 462 and 1030 MHz at tt, ss and ff,
       pi_dnl 1.43, 0.94 and 1.18 steps, flow_slack_slow -1309.7 ps (doc/notes/faults.md).
   * - R46
     - On 2 cores every ripple and noise bench hit its 60 minutes unfinished, so the 2-core run
       ended in SIGNOFF OPEN only because both rows stood on the pending list.
     - A 2-core machine cannot land the tree once the rows leave the pending list
     - The ripple bench runs one held run a case on the light lane set (within 0.002 ps of the
       full set at ss -40 C) at a hundred and twentieth of the period (within 0.04 ps of a two
       hundredth), 6.9 to 8.4 CPU minutes a case. The noise bench takes 7.5 to 8.2 CPU minutes
       a corner. Both have 115 minutes, like the other long benches, and the flow bench runs at
       normal priority with 100 minutes, because at nice 10 beside 24 runs on two cores it got
       about 5% of a core.
     - The 2-core clean-clone run c2f of commit 2831b35 (doc/notes/ci-run-time.md): every bench
       of the rows ended inside its minutes, the ripple and noise benches one to two minutes
       inside their 115, and the rows took 112.0 minutes. The faults, which run after the rows,
       would take the run to about 140 minutes, so the 2-core time stays on the pending list
       (``ci_cpu_time``).
   * - R47
     - The clear zone between the near flags is about 56 mV at 0.70 V and 48 mV at ss, while one
       band step moves the lock point by 95 to 137 mV, so a near-end step landed in the other
       near zone and stayed. At ff the lock 39 mV inside the slow end was where model_agreement
       read 24.6%, a row met before.
     - A met row regressed, and the near step could not do what it was built for
     - The near step is dropped. With 14 mV sigma comparators and the 5% supply counted, no
       thresholds inside the 0.25 to 0.45 V window leave a clear zone wider than a band step
       (81 mV at best, 116 mV without the supply term, against 137 mV), so the logic keeps the
       lock point wherever the calibration leaves it, and the near flags are STATUS bits 6 and 7
       for the user (doc/notes/rail-check.md). The rail flags stay as they were. The model's
       inputs were made true at the ends instead: the pump takes its transient gain from the
       detector deck in bands 0 and 15, and the model's first clk_lg edge is placed where the
       transistor divider gives it, which had made the model two cycles early
       (doc/notes/loop-window-ends.md).
     - model_agreement at every corner in CI. The lock and model benches print the nominal
       cold starts at 2.4, 3.6 and 4.8 GHz with their band, vctrl and zone. ``make
       window-ends`` runs the reference run with the lock point 20 mV inside each end at a
       corner (ff and tt recorded; ss open on the pending list as ``window_ends_ss``). Logic
       bench cases of a lock point 3 mV inside each end with the near comparator's offset at
       3 sigma against it.
   * - R48
     - The pump reference goes as 1/rscale and the loop capacitor as cscale, so the bandwidth
       spreads 5.25:1 over corners (22.6 MHz at ss, 118.7 MHz at ff) where 30 to 120 MHz allows
       4:1.
     - loop_bw_min missed at ss by 25%
     - Not built yet. The pump current is to be referred to a capacitor of the loop capacitor's
       kind, and the devices' and bands' spread then fitted inside 34.5 to 104 MHz. The
       transient gain now in the model moves ff down (bw_max 108.4 MHz in a hand run on the
       tables of ``build/dev/model_ff`` of the branch that added it).
     - loop_bw_min on the pending list; the bandwidth work that follows the calibration
   * - R49
     - The loop benches kept line waveforms under ``build/cache/line``, and the loop capacitor
       fault's model bench read every band from the rows' runs.
     - A rule broken, and a fault's row stood partly on the clean run's measurement
     - The store is removed (commit 6f30d10). Every band is measured in its own run, and the
       fault measures the whole table again.
     - CI with no ``build/cache``; the four faults caught in the clean-clone run recorded in
       doc/notes/ci-run-time.md
   * - R50
     - CI spent 272 CPU minutes in simulation in the run of fc9257a, 306 in all, and about 45
       more without the store, so a 2-core host cannot land the tree within 120 minutes.
     - A later 2-core machine stops every landing
     - The line table steps vctrl through its seven levels in one transient a band, with
       400 ps of settling after each step (22% less simulated time, every point within 1.01 ps
       and no point's passing changed). The ripple bench's held run lumps the other taps'
       branches (within 0.1 ps of the light set at four cases). The noise bench no longer runs
       the chosen band twice. The mismatch bench starts its trim search from the code that its
       trim table predicts. Superposing the table from the bit bands was measured and rejected:
       it misses the measured bands by 19 to 32 ps (3.9 to 4.9%) and moves bw_max at ff to
       135.5 MHz (doc/notes/loop-tables.md).
     - The clean-clone run in doc/notes/ci-run-time.md; ``ci_cpu_time`` on the pending list
       while the 200 CPU minutes are not met
   * - R51
     - The spacing row is set by the tap path, which the loop cannot see: 1.24 ps of branch
       sigma at ss against 0.4 ps, and 17 of 20 worst spacings at another lane's tap.
     - spacing_error missed at ss, 80% over on the 20-seed worst
     - Not built yet. Each restored phase is to be driven half from its own branch and half
       from the next phase's, with the replica averaging ph8 with ph9.
     - The 20-seed mismatch runs and the line mismatch bench's branch sigma, after the
       averaging is built; spacing_error on the pending list
   * - R52
     - The documents read seed 1 as spacing met at ss, where other seeds fail, and promised
       room for any temperature drift after lock.
     - Overstated claims
     - Claims narrowed.
     - ``mismatch_20_seeds`` pending; no bench drifts a locked loop across the temperature range
