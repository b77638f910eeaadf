# dll_ctrl: reads of the previous band after a band change

While the sequencing check was written, a search that tried a band reading no edge as its last
trial ended in a false loss of lock. The search correctly settled one band lower, but the first
read in the run state still showed the samples of the rejected band. No edge over s0 to s7 counts
as a loss, so the controller flagged lol and started another search, which counted as a failed
one.

The cause is the latency of `dll_sample`. A read at edge n shows the samples taken at edge n − 1,
so a band written at edge n is first sampled at edge n + 1 and first read at edge n + 2.

`dll_ctrl` now loads its trial count with TrialCycles − 1 on every band change it makes: each step
of the search, the end of a search, a new search after a loss, and entry into the run state under
band_override. The reads at edges n + 1 to n + TrialCycles − 1 only count down, and the read at
edge n + TrialCycles is the first that is judged. With the default of 8, seven reads are ignored,
which covers the two edges of latency and leaves the line time to settle in the new band. Lock
therefore comes TrialCycles + LockReads − 1 cycles after en rises. A change of band_forced while
band_override stays set does not reload the count, so its first read can still show the previous
band, and with the band forced such a loss only asserts lol.

The sequencing check now has a case for it. The search to band 4 tries band 5 last with a word of
no edge, and the check requires no lol during the skipped reads and lock 23 cycles after the
search ends.

| run | result |
|---|---|
| `tests/rtl/run.sh`, sequencing check of `dll_ctrl` in Icarus | 43 passed, 0 failed |
| the same check on a copy of `dll_ctrl` that judges the first read after the search | 39 passed, 4 failed, lol after the reads of band 5 and a failed search counted |
