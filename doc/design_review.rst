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
     - Window flops in the sampler design bench. The logic bench case with a noiseless 2 ps
       static error is not built yet.
   * - R2
     - The line locks at one period plus the static error e, so the ph7 to ph0 spacing loses
       7e/8. At a 4 ps error that is 3.5 ps of spacing error before any mismatch.
     - Blocks the spacing row
     - The static error is budgeted at 1 ps (pump matched to about 1% at vctrl, symmetric
       detector paths). The mismatch bench re-locks every seed through the transistor
       detector, pump and bias.
     - Lock bench: ``phase_err_ps`` and the ph7 to ph0 spacing in its log. The mismatch bench
       is not built yet.
   * - R3
     - A band search at mid-window picks a band that reaches only half its width past the
       middle, so one target period in three falls outside it and vctrl rails.
     - Blocks range and cold start
     - The search runs with vctrl held near the fast end and keeps the slowest band that is
       still too fast. Adjacent bands overlap, so the period lies inside that band.
     - Band search of the lock bench. The model's 50 MHz sweep is not built yet.
   * - R4
     - Eight samples span only 7/8 of the line, so between 1.5 and 1.71 periods some sampling
       phases read one run of ones and the search moves toward the harmonic.
     - Blocks false-lock rejection
     - Nine flops sample ph0 to ph8. The rule reads too slow for three or more edges, or two
       edges with el at 0, and holds from 0.3 to 2.6 periods.
     - Sampler design bench. The logic bench over every divider phase is not built yet.
   * - R5
     - After a harmonic lock, single-band retries stop short of the right band and each step
       starts outside the detector's pull-in range.
     - Blocks false-lock rejection
     - A failed check reruns the binary search with the failing band as upper bound, and
       cal_fail follows three failed searches. See R11 for the limit of this rule.
     - Logic and model, not built yet.
   * - R6
     - ph0's driver drove four branches and ph8's one, so ph8 arrived 3.5 ps early and ph7 to
       ph0 came out 3.1 ps short. ph0 also came from the sharp input buffer edge.
     - Blocks the spacing row
     - ph8's driver drives the replica branch and three dummy branches. ph0 comes from a starved
       stage after the input buffer, and stage S9 loads ph8.
     - ``dll_core`` and ``dll_line``. Lock bench log (ph7 to ph0 spacing).
   * - R7
     - Far-tap phases also drive the detector and the sampler, 2 to 2.5 fF more than the other
       taps, which is 1.7 to 2.8 ps of skew.
     - Blocks the skew row
     - Every branch end carries exactly two monitor input inverters, real or ``dll_load``
       dummies, at every tap and at the replica.
     - ``dll_core`` (lock bench). The star bench is not built yet.
   * - R8
     - Scaling the pump current with the band gives a 7.9:1 bandwidth spread, because the band
       cancels from the bandwidth at lock.
     - Blocks the bandwidth rows
     - One pump current for every band, from the reference in ``dll_bias``.
     - ``dll_bias`` and ``dll_cp`` (lock bench). The bandwidth rows of the model are not built
       yet.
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
     - The search runs at the hold level, 0.6 vdd, which lies about 30 mV inside the fast end
       of the control window at tt, so the loop keeps that room for drift after lock. At ff and
       -40 C the level is 0.446 V, only 4 mV inside, so the case stays open there.
     - Hold level in ``dll_bias``. The model case that drifts supply and temperature after
       lock is not built yet.
   * - R11
     - A loss of lock after the input moved from 4.8 to 2.4 GHz reruns the search with band 0
       as upper bound, so it can only return band 0 and raises cal_fail on a valid clock.
       Drift ratchets the same way.
     - Blocks recovery
     - The failing band bounds the search only when the samples showed a harmonic. Any other
       loss of lock searches all sixteen bands.
     - Logic, not built yet.
   * - R12
     - A correctly locked line sampled on its edges reads three edges over s0 to s8 (ph0 and
       ph8 coincide), so a two-edge rule refuses good lock, and a rule that accepts three
       passes a harmonic.
     - Blocks lock detection
     - The one-period check counts edges over s0 to s7 only. One or two edges mean one period,
       three or more a harmonic. The logic bench sweeps the skew of clk_lg.
     - Logic, not built yet.
   * - R13
     - A 20 ps step on the input passes to every phase at once, and the loop corrects only 8%
       of it, so a model with no pump gain still agrees with the transistors within 20%.
     - Leaves the model unchecked
     - The agreement bench steps the loop's own error by displacing vctrl so that ph8 starts
       about 20 ps from ph0 in both loops, and compares the decay as a share of that error.
     - Agreement bench, not built yet.
   * - R14
     - Spacing error measured at the far tap only is the best case, because the loop cancels
       7/8 of the far ph0 path's error there. Other taps see about twice the variance.
     - Can pass a failing part
     - The mismatch bench includes all four taps with independent mismatch on each tap's
       restoring inverters and reports the worst of the 32 spacings over all seeds.
     - Mismatch bench, not built yet.
   * - R15
     - At ss and 125 C with a 4.8 GHz input, band 7 held at the hold level swallows the input's
       pulses, so that no edge reaches ph4 and the nine samples would read no edge at all. A rule
       that reads every pattern without three edges as too fast would move the search toward
       slower bands, away from lock.
     - Blocks calibration at ss
     - The lock bench takes a band with no edge at ph8 as too slow. The logic must read a
       pattern with no edge the same way.
     - Band search of the lock bench at ss. The logic bench case is not built yet.
