# Calibration logic

The calibration logic (`dll_logic`) contains the controller (`dll_ctrl`), the register block
(`dll_regs`) and the clock crossings between them (`dll_cdc`). The controller runs on clk_lg, the
input clock divided by eight by `dll_div8` (300 to 600 MHz). It holds the line at its minimum
delay after reset, finds the band by a binary search, hands the line to the loop, cancels the
detector's offset with the trims in front of the detector, and watches the sampler and the rail
comparators for lock, loss of lock, harmonic lock and a control voltage at a rail. The register block runs on the host's register
clock reg_clk, which must lie between 25 and 200 MHz and need not be related to clk_lg. The
register port therefore works while the forwarded clock is absent, and a clock monitor on
reg_clk reports a clk_lg that has stopped or never started.

`rst_n` is asynchronous and active low. It resets every flop of both domains at once, with or
without clocks, and its release is synchronised into each domain by two flops. The register
block leaves reset on the second reg_clk edge after the release and the controller on the second
clk_lg edge, so the controller stays in reset for as long as clk_lg is absent.

## Ports

| port | direction | width | function |
|---|---|---|---|
| reg_clk | in | 1 | register clock, 25 to 200 MHz |
| clk | in | 1 | clk_lg |
| rst_n | in | 1 | asynchronous reset, active low |
| addr | in | 3 | register address, on reg_clk |
| write | in | 1 | write strobe, taken on the rising edge of reg_clk |
| write_data | in | 8 | write data |
| read_data | out | 8 | contents of the register addressed at the previous rising edge |
| sample | in | 9 | s0 to s8 from `dll_sample`, bit k is sk |
| early_late | in | 1 | el from `dll_sample` |
| win_lo, win_hi | in | 1 each | window flops from `dll_sample` |
| early | in | 1 | decision of `dll_arb`, registered on clk_lg: 1 when ph8 after the replica branch came before ph0 at the far tap |
| rail_lo, rail_hi | in | 1 each | `dll_rail` comparators, vctrl below about 0.17 V or above about 0.55 V, asynchronous |
| near_lo, near_hi | in | 1 each | `dll_rail` comparators, vctrl within a margin of the slow end (about 0.32 V) or the fast end (about 0.38 V), asynchronous, shown in STATUS only |
| hold | out | 1 | pulls vctrl to the hold level |
| en | out | 1 | enables `dll_pfd`, which opens on the next rising edge of ph4 |
| band | out | 4 | band of the line, 0 fastest |
| trim_ref, trim_fb | out | 8 each | codes of the two `dll_trim` cells, in the ref (ph0) and fb (ph8) inputs of the detector |
| lane0_code to lane3_code | out | 6 each | interpolator code of each lane |

The register port (addr, write, write_data and read_data) is synchronous to reg_clk. The sampler
inputs, early and the line and trim outputs belong to clk_lg. The four rail flags come from
continuous comparators, so `dll_ctrl` takes each through two flops on clk_lg.

`dll_ctrl` has the same sampler, arbiter, rail, line and trim ports on its own clk, with enable,
restart, band_override, band_forced, offset_override and offset_forced[8:0] as inputs and
offset_code[8:0], lock, lol, cal_fail, searches, status_near_lo and status_near_hi as outputs.
The loop model and the d_cosim wrapper use it without the register block and the crossings.

`dll_logic` has one parameter of its own, ClockTimeout (see Clock monitor). The controller's
parameters keep their defaults.

## Registers

All registers reset to 0. A write takes effect on the rising edge of reg_clk that sees `write`.
Reads have one reg_clk cycle of latency. Unused bits read 0.

| addr | name | bits | access | function |
|---|---|---|---|---|
| 0 | CTRL | [0] enable | read and write | runs the calibration while set |
| | | [1] restart | write only, reads 0 | starts a new calibration, and clears clock_lost |
| | | [2] band_override | read and write | runs the loop in the BAND register's band with no search. Write BAND first, and leave it alone while band_override is set |
| | | [3] offset_override | read and write | uses the forced offset code (OFFSET and offset_sign), and the offset calibration neither searches nor tracks. Write OFFSET and offset_sign first |
| | | [4] offset_sign | read and write | a write sets the sign of the forced offset code, a read returns the sign of the code in use |
| 1 | BAND | [3:0] | read and write | a write sets band_forced, a read returns the band in use |
| 2 | STATUS | [0] lock, [1] lol, [2] cal_fail, [4:3] searches, [5] clock_lost, [6] near_lo, [7] near_hi | read only | calibration state, and the near flags of the rail check (see Rail check) |
| 3 to 6 | LANE0 to LANE3 | [5:0] code | read and write | phase [5:3] and step [2:0] of each lane's interpolator |
| 7 | OFFSET | [7:0] magnitude | read and write | a write sets the magnitude of the forced offset code, a read returns the magnitude of the code in use |

The offset code is sign and magnitude, nine bits in all. A positive code c delays fb by c trim
steps (trim_fb = c, trim_ref = 0), and a negative code delays ref by |c| steps. A magnitude of 0
means no delay whatever the sign. The magnitude has eight bits. Seven bits gave 127 steps, while
4 sigma of the codes found over 20 seeds came to 110 to 156 steps, because a capacitor step
scales about 2:1 from ss to ff while the offset scales with the reset pulse (review R37). The
magnitude fills the 8-bit register bus, so the sign sits in CTRL. To force a code, write
OFFSET, then CTRL with offset_sign and without offset_override, and then CTRL again with both.
Keep offset_sign in every later write to CTRL while the override is in use, since each write to
CTRL sets it.

## Start-up

1. Assert `rst_n`. The logic asserts hold, selects band 0 and keeps en low, so the line sits at
   its minimum delay.
2. Write 1 to CTRL (enable). enable reaches the controller two or three clk_lg edges after the
   write, and the band search begins on the next edge, with hold still asserted.
3. The search tries four bands and ends 4 × TrialCycles clk_lg cycles after it began (107 ns at
   300 MHz). hold is then released and en is raised on the same edge.
4. The offset calibration runs (see Offset calibration). With no offset it tries two codes, and
   with 20 ps it tries thirteen.
5. Poll STATUS until lock reads 1. The loop model's cold start at 2.4 GHz on the logic bench's
   tables locks 0.34 us after enable with no offset and 0.89 us with an offset of −20 ps, and at
   4.8 GHz 0.17 us and 0.44 us (model figures, logic bench run of commit 7a1f7d7 on 2026-12-23,
   build/logic-dev/run-7a1f7d7). STATUS shows lock two or three reg_clk cycles after the
   controller.
6. Write the lane codes to LANE0 to LANE3 whenever you need to.

If STATUS shows cal_fail with clock_lost at 0, the line could not be brought to lock in
MaxSearches searches. Write 3 to CTRL (enable and restart) to try again, or clear enable. If
clock_lost is 1, clk_lg has stopped (see Clock monitor).

## Clock domains

Every signal that passes between reg_clk and clk_lg goes through `dll_cdc`. Each single bit
crosses through two flops in the receiving domain, and the word of band and searches is captured
under a handshake.

| signal | direction | crossing |
|---|---|---|
| enable, band_override, offset_override | to clk_lg | two-flop synchroniser |
| band_forced | to clk_lg | two-flop synchroniser on each bit, safe because BAND is written before band_override is set |
| offset_forced | to clk_lg | one nine-bit word with a toggle handshake |
| restart | to clk_lg | toggle on reg_clk, two-flop synchroniser, then an edge detector that gives one clk_lg pulse |
| lock, lol, cal_fail, near_lo, near_hi | to reg_clk | two-flop synchroniser |
| band, searches, offset code | to reg_clk | one fifteen-bit word with a toggle handshake |
| restart echo | to reg_clk | three flops, to clear clock_lost |
| monitor probe and echo | both ways | two-flop synchronisers |

The four bits of band_forced are not gray coded, so a change of BAND while band_override is set
can present a mixed band to the controller for one clk_lg cycle. Write BAND first, then set
band_override in CTRL, and clear band_override before you write another band.

band, searches and the offset code travel as one word. The clk_lg side loads the word and
toggles a request only while the last request has been acknowledged, and the reg_clk side
captures the word once the request change has passed its two flops. The word therefore changes
only while the handshake is idle. Gray code would not do, because each step of either search
moves the band or the code by several bits. A transfer takes up to about three clk_lg and three
reg_clk cycles, so BAND, searches and OFFSET can lag the controller by that much, and a value
held for a shorter time may not be shown at all. They never show a value that the controller did
not hold.

The forced offset code crosses the other way in the same manner: the reg_clk side holds the
written code in a word register and toggles a request, and clk_lg takes the whole word once the
request has passed its two flops. offset_override crosses as a single bit and can arrive before
the code, so write OFFSET a few reg_clk cycles before you set offset_override.

Under band_override, `dll_ctrl` drives band, hold and en from its inputs without a clock edge.
In `dll_logic` those inputs come from the synchronisers, so the forced band reaches the line two
or three clk_lg edges after the write to CTRL.

## Clock monitor

The monitor runs on reg_clk. It toggles a probe, which passes through two flops on clk_lg into
an echo flop and back through two flops on reg_clk. When the echo matches the probe, the probe
toggles again and the wait count restarts. A clk_lg that runs returns the echo within about
three clk_lg and three reg_clk cycles, which is at most about 25 ns (five reg_clk cycles) with
clk_lg at 300 MHz and reg_clk at 200 MHz.

The echo flop on clk_lg toggles only when it sees the probe change. A free-running toggle on
clk_lg would alias to a constant whenever reg_clk is a sub-multiple of clk_lg / 2 (75 MHz
against a 300 MHz clk_lg, for example), which can happen when both clocks come from one
reference, and it would then read as a dead clock.

When the echo has not returned for ClockTimeout reg_clk cycles while enable is set, clock_lost
is set. While clock_lost is set, STATUS reads cal_fail as 1 and lock as 0, and lol, searches and
band keep the last values that crossed from the controller. The controller itself is frozen
without a clock, and hold and en keep their last levels. If clk_lg never started, the controller
is still in reset, so hold is asserted and en is low.

| parameter | default | at 200 MHz | at 25 MHz |
|---|---|---|---|
| ClockTimeout | 256 reg_clk cycles | 1.28 µs | 10.2 µs |

clock_lost clears when clk_lg runs again and a restart has been written after the loss. It
clears only once that restart has passed through clk_lg and its echo has returned, and the echo
takes one flop more than the status flags, so the stale lock of the frozen controller is never
shown. A restart written while clock_lost is set and clk_lg is still stopped is kept, and it
starts the controller and clears clock_lost when clk_lg returns. Clearing enable does not clear
clock_lost.

## Band search

The search runs with vctrl at the hold level over the bands 0 to an upper bound, which is 15 for
a new calibration. It keeps two bounds, low and high, and while low < high it sets the band to
(low + high + 1) / 2, waits TrialCycles cycles and reads the sampler. A band that is too fast
becomes the new low, and a band that is too slow sets high one below it. The result is low, the
slowest band that is still too fast.

The read rule counts edges, where an edge is a pair of neighbouring samples that differ (sk and
sk+1). A read is too slow when s0 to s8 show three or more edges, two edges with el at 0, or no
edge at all. Every other read is too fast. A band that swallows the input's pulses leaves every
phase static and reads no edge, so it is taken as too slow.

The sequencing check sweeps the read instant over a whole period against an ideal line. The rule
is exact for lines of 0.5 to 2.6 periods. A line shorter than half a period can be read at an
instant where no phase has an edge, and it is then taken as too slow too. The search only tries
such a band when the band above it was too slow.

## Offset calibration

The detector and pump leave a static offset of several ps under mismatch, more than the window
flops' lock window of about 8 ps (review R32). The arbiter `dll_arb` compares ph0 at the far tap
with ph8 after the replica branch where they leave the branches, in front of the trims, so it
sees the spacing that the lanes see. The calibration moves the code until the arbiter's decision
changes sign between two adjacent codes. With a detector offset d and a trim step s, the arbiter
sees ph8 − ph0 = d − c s, so early = 1 means that the code is too large.

1. After the band search, and after every band step, hold is released, and after the
   TrialCycles reads that every band change skips the controller waits CalWaitReads reads,
   whatever vctrl does, so that the loop pulls in. The rail flags are not
   judged during the wait or the search, since an uncalibrated offset can hold vctrl at a rail.
2. The search starts from the code in use (0 after reset). Each trial sets a code, skips
   CodeSettleReads reads while the loop moves to the new balance point, and takes the majority
   of early over the next CodeReads reads. From the start code it steps away by 1, 1, 2, 4, 8 and
   so on, toward lower codes while early reads 1 and toward higher codes while it reads 0, until
   the majority changes sign, and then halves the bracket. It ends at the first sign change
   between adjacent codes and keeps the lower code, whose reads are late, so the residual is one
   step at most and a noiseless loop ends too (R38).
3. A search that reaches +255 with every majority late, or −255 with every majority early, has
   no sign change and fails. A failure counts as a failed search like a run-out settle limit, and
   the next band search follows the same rules (one band slower when ph8 reads early). The
   MaxSearches-th failure raises cal_fail, never lock.
4. Tracking follows the search. After CodeSettleReads reads the controller counts early over
   TrackReads reads at the kept code and moves the code down when TrackMoveReads or more read
   early. Once NeighbourRounds windows have passed, it tries the code one step up for one window
   after the first window in which the kept code read no early decision at all: the code moves
   up when no more than TrackReads − TrackMoveReads of those reads are early, and otherwise
   returns. The code therefore moves only when the kept code and its neighbour stop disagreeing,
   and it does not dither between them. The margin of a quarter of the reads either way keeps
   arbiter noise at a balance close to a code from moving the code.

Each test moves the lock point by one step for one window. A kept code that reads some early
decisions lies within the arbiter's noise of the balance, where the neighbour would only return,
so no test is made. With a noiseless arbiter the kept code never reads early, and the test is
made every NeighbourRounds + 1 windows, which is what lets tracking follow a rising offset at
all. A test made only when the kept code reads some early decisions would do the reverse: it
would skip the test in a noiseless model and keep it under noise, and it would never follow a
rising offset once the kept code reads late throughout.

The table gives the logic bench's model figures on its committed tt tables (commit 2968691,
2026-12-23, `build/dev/logic`). The design review's reading of the offset calibration found the
code moving to its neighbour for one window every 0.63 us at 4.8 GHz and +20 ps with the test
made every ninth window whatever the reads.

| case | arbiter noise | result |
|---|---|---|
| +20 ps, 4.8 and 2.4 GHz | 0.25 ps rms | no change of the code after lock |
| +8 ps, 4.8 GHz | none | 15 tests over 5764 clk_lg edges after lock, each returned |
| +20 to +24 ps and +20 to +16 ps over 7 us, 4.8 GHz | none, and 0.25 ps rms | codes 61 and 41 at the end, residual 0.16 ps |

With offset_override set, the forced code drives the trims at once, without a clock edge, and
the calibration neither searches nor tracks. When offset_override is set together with
band_override at a start, the controller skips the wait and the search and goes straight to
tracking from the forced code once both are cleared. The lock bench starts the transistor loop
in this way, from the band and the code of the model's cold start (cold_offset_code), because a
search on transistors would take too long.

## Rail check

The rail flags are judged only once the offset search has ended. Each of the four flags passes
through two flops on clk_lg before the controller uses it.

| flag | meaning | action |
|---|---|---|
| rail_lo | vctrl fell below the window's slow end, the line is too fast for the band | one band slower, relock |
| rail_hi | vctrl rose above the window's fast end, the line is too slow | one band faster, relock |
| near_lo | vctrl lies within a margin of the slow end, so the lock point has little room to drift slower | none, STATUS bit 6 |
| near_hi | vctrl lies within a margin of the fast end, so the lock point has little room to drift faster | none, STATUS bit 7 |

A relock asserts hold for TrialCycles reads in the new band, releases it and runs the offset
calibration again from the code in use. A rail before or after lock steps the band in the same
way, and lock needs both rail flags low. A rail after lock clears lock and sets lol. A rail step
that would leave the bands (rail_lo in band 15, rail_hi in band 0) is a loss of lock. With
band_override held, no band step is taken, and a rail after lock only clears lock and sets lol.

The near flags step nothing. They follow vctrl at all times, so read them once lock is set. A
near bit at lock tells you that a drift of the supply or the temperature toward that end can
take vctrl to the rail, which then costs a relock in the next band. Clear near bits do not
promise room for every drift. At tt and ff, a part that locked at one temperature end can reach
a rail before the other end, whatever its near bits showed, and then relocks in the next band
with lol asserted. A lock point between a window end and its rail threshold (0.168 to 0.25 V or
0.45 to 0.546 V at 0.70 V) is kept, with its near bit set. An earlier version stepped the band
once when a lock point lay in a near zone, but one band step moves the lock point further than
the clear zone between the near thresholds is wide, so the step landed in the other near zone.
The note on the rail check gives the figures.

## Lock and loss of lock

After the search, and after any other band change, the controller ignores the reads until
TrialCycles cycles have passed, because the first reads still show the samples of the previous
band. It judges lock only once the offset search has ended. A read is good when win_lo is 0,
win_hi is 1, s0 to s7 show one period and rail_lo and rail_hi are both low. One or two edges over
s0 to s7 mean one period, three or more a harmonic, and none a line that passes no edge. s8 is
left out because at lock ph8 coincides with ph0, where a sample may add an edge. lock is
asserted on the LockReads-th good read in a row.

A loss of lock clears lock and asserts lol. lol stays asserted until lock is asserted again or a
new calibration starts. What follows the loss depends on its cause.

| event | when | next search |
|---|---|---|
| harmonic read | any time | bands 0 to one below the failing band |
| read with no edge over s0 to s7 | any time | all sixteen bands |
| LossReads reads in a row outside the window | after lock | all sixteen bands |
| SettleReads reads with no lock, or a failed offset search, the last read with ph8 early (win_lo and win_hi at 1) | before lock | one band slower than the failing band, up to band 15 |
| SettleReads reads with no lock, or a failed offset search, the last read longer than one period (three or more edges over s0 to s8) | before lock | bands 0 to one below the failing band |
| SettleReads reads with no lock, or a failed offset search, any other last read | before lock | all sixteen bands |
| rail_lo or rail_hi | after lock | none, one band step toward the rail's side (see Rail check) |

A band that is still too fast when the settle limit runs out has the period beyond its slow
end. That happens where the next band is too slow at the hold level and yet reaches the period
above it, because the hold level lies inside the fast end of the window (at ss, 84 mV inside).
The next search then keeps the bands above the failing one, and since every one of them read
too slow before, it ends one band slower, where the loop pulls the delay down to one period. A
failing band 15 is tried again. A loss before lock counts as a failed search and increments
searches. A loss after lock starts a
new search without counting one. When a harmonic is read in band 0 the range is band 0 alone, so
the loop restarts in band 0 with no trials. On the MaxSearches-th failed search cal_fail is
asserted, hold stays asserted, en and lock stay low, and the controller waits for a restart, for
enable to be cleared, or for reset. searches counts the failed searches since the last start and
is not cleared by lock.

With enable set, a calibration starts when enable rises, when restart is written, and when
band_override is set while the loop is not already running. Each start clears searches, cal_fail
and lol. Clearing enable asserts hold, selects band 0, lowers en and clears lock on the next
rising edge, and leaves lol, cal_fail and searches as they were.

## Forced band

With band_override set, band follows the BAND register and hold is the inverse of enable, both
combinationally. A bench can therefore start the loop from a preset band and vctrl at time zero,
before the first clk_lg edge, which comes eight input cycles later. en rises only on that edge, so
that the detector never sees the pulses that the line loses while it starts. On the same edge
the controller enters its run state with the band register loaded from BAND, and it reloads it
on every edge while band_override stays set. The offset calibration runs as after a search,
unless offset_override is set too. Lock detection runs as usual, but a loss of lock only
asserts lol and keeps the band. A change of band_forced while band_override is held does not restart
the count of ignored reads, so the first read after it can still show the previous band. When
band_override is cleared, the loop keeps running in the registered band as if a search had ended
there, and a later loss of lock searches as described above.

## Reading the sampler

`dll_sample` buffers clk_lg through two inverters into its internal clk and one more into clkb.
Each of s0 to s8 comes from a StrongARM flop clocked by clk and a static latch behind it. The
StrongARM decides while clk is high and precharges while it is low, and its NAND latch holds the
decision through the precharge, so a flop output moves only just after a rising edge. The latch
is open while clk is low and holds while it is high. Each output therefore changes just after
the falling edge of clk_lg, when the latch opens and passes the decision of the last rising
edge, and stays constant until the next falling edge. el, win_lo and win_hi are taken by flops
clocked by ph0 at the far tap and then pass through one more StrongARM on clk and a latch of the
same kind, so they behave in the same way.

`dll_ctrl` reads these inputs on the rising edge of clk_lg. At that edge they have been stable
for half a clk_lg period less the latch delay (about 0.8 ns at 600 MHz), and they will not move
for another half period, which leaves a wide margin on both sides for the clock tree of the
synthesized logic. The flow can give these inputs an input delay of half a clk_lg period. The
decision taken at the same edge does not race through the latch, because the latch closes as
clk rises while the flop output moves only after the StrongARM has regenerated and its NAND
latch has switched. Note that the NMOS side of the latch input stage is switched by clkb, one
inverter later than clk, so the race margin is the flop's clock-to-output time less one inverter
delay.

A read at edge n therefore shows the samples taken at edge n − 1, and a band written at edge n
is first sampled at edge n + 1 and first read at edge n + 2. Because clk_lg is the input divided
by eight, every read is taken at the same point of the input cycle, and a steady line gives the
same word read after read. Where in the word the edges lie depends on the phase at which the
divider left reset, so the controller uses only the number of edges. With eight phases 45
degrees apart, a falling edge of one phase coincides with a rising edge of the phase four
stages later. The sampler's note on reads at coincident edges found that such a pair can read
00 or 11, so that a run of ones grows or shrinks by one without changing the number of edges.

## Parameters

| parameter | default | function | at 300 MHz |
|---|---|---|---|
| TrialCycles | 8 | cycles between a band change and the read that judges it | 27 ns |
| LockReads | 16 | good reads in a row for lock | 53 ns |
| LossReads | 64 | reads in a row outside the window for a loss of lock after lock | 213 ns |
| SettleReads | 700 | reads without lock before a search counts as failed, from the end of the band search | 2.33 us |
| MaxSearches | 3 | failed searches before cal_fail | |
| CalWaitReads | 16 | reads after hold is released before the offset search | 53 ns |
| CodeSettleReads | 10 | reads skipped after each change of the offset code | 33 ns |
| CodeReads | 5 | reads whose majority judges a trial code | 17 ns |
| TrackReads | 32 | reads in each tracking window | 107 ns |
| TrackMoveReads | 24 | early reads in a window that move the code down, and late reads at the neighbour that move it up | |
| NeighbourRounds | 8 | tracking windows after a test or a move before the neighbour code can be tested again | 1.12 us |

These are the parameters of `dll_ctrl`, counted in clk_lg cycles. ClockTimeout belongs to
`dll_logic` and counts reg_clk cycles.

The loop's time constant is 2 to 6 ns and a read is 1.7 to 3.3 ns. The majority of a trial is
taken 11 to 15 reads after the code changed, which is 2.9 to 4.4 time constants in the slowest
case (5.7 ns at 4.8 GHz, 1.7 ns reads), so a jump of 128 steps has settled to within 7 to
1.6 steps there. A majority misread that close to the balance ends the search a few codes off,
and tracking then corrects it one step per NeighbourRounds windows. The last trials move the code
by one or two steps and settle fully. A trial takes 15 reads (50 ns at 300 MHz). The search needs two trials with no offset and seventeen at the ends of the code range,
so the worst offset search takes 0.85 us at 2.4 GHz. SettleReads covers a band search, the offset
search and one relock with its own search, which is why it rose from 256 to 640, and to 700 with
the eighth bit (two more trials in each of the two searches). The cold start must
end within 1.5 us at 2.4 GHz (the cold_start row).

## Co-simulation

`dll_ctrl_cosim` wraps `dll_ctrl` for the d_cosim model of ngspice, built by Verilator with
`ngspice vlnggen`. The generated model reorders ports, so the wrapper has one input vector and
one output vector, and restart is tied low. d_cosim takes the highest bit of each vector first,
so its node lists read in the order below.

| vector | d_cosim node order |
|---|---|
| din[33:0] | clk, rst_n, enable, band_override, band_forced[3] to band_forced[0], s0 to s8, el, win_lo, win_hi, offset_override, offset_forced[7] to offset_forced[0], early, rail_lo, rail_hi, near_lo, near_hi |
| dout[22:0] | hold, en, band[3] to band[0], lock, lol, cal_fail, trim_ref[6] to trim_ref[0], trim_fb[6] to trim_fb[0] |

offset_forced is the sign and magnitude word of the OFFSET register, sign first. The first twenty
inputs and nine outputs keep the order that they had before the offset calibration, and the new
ones follow them.

Build the library with

    bash bench/cosim_build.sh build/rtl/cosim

which writes `build/rtl/cosim/dll_ctrl_cosim.so`, loaded in a deck by
`.model ctrl d_cosim simulation="<path>/dll_ctrl_cosim.so"`. The script copies ngspice's
Verilator shim with its bit shifts widened to 64 bits, because the stock shim shifts an int and
scrambles every input vector wider than 31 bits: with it, din's bit 31 (enable) spills into clk
and rst_n. vlnggen takes the copy from `./src` ahead of its own, and the script fails if the
build did not use it. vlnggen names the library after its first argument that ends in `.v`, so
the script builds it through a link of that name. `tests/rtl/cosim.sh` and the lock bench both
build through it, and the former runs a digital deck that fails if the pin order is wrong.

## Checks

Each script works in `build/rtl/`, or in `$SIGNOFF_DIR` when that is set.

| command | what it runs | passes when |
|---|---|---|
| `tests/rtl/run.sh` | the sequencing check of `dll_ctrl` and the clock crossing check of `dll_logic` in Icarus | both closing lines read 0 failed |
| `tests/reset/run.sh` | the reset test of `dll_logic` in Icarus | `reset_unknowns = 0` and the planted case is caught |
| `tests/logic/run.sh` | the logic bench on the committed tables of `tests/cases/logic`, with its dead-clock case on a Verilated `dll_logic` | `failures = 0` |
| `tests/rtl/cosim.sh` | the vlnggen build of `dll_ctrl_cosim` and a d_cosim deck in ngspice | every figure matches the search and lock timing |
| `verilator --lint-only -Wall --top-module dll_logic rtl/dll_ctrl.sv rtl/dll_regs.sv rtl/dll_cdc.sv rtl/dll_logic.sv` | lint | no warning |
| `yosys -p "read_verilog -sv rtl/*.sv; synth -top dll_logic"` | generic synthesis | no error |

The sequencing check drives the arbiter from a script (early when the code times 0.40 ps exceeds a
fixed offset) and checks that the search ends at the first sign change between adjacent codes for
offsets from -50.7 to +50.7 ps, that 60 ps either way ends in cal_fail with lock never set, that
tracking follows a drift of one and two steps, that with 0.25 ps rms on the scripted arbiter the
kept code calls no neighbour test and follows a ramp of 1.2 ps either way, the OFFSET override, the
rail steps before and after lock, and that a near flag steps nothing and shows in the status after
two clk_lg edges. The clock crossing check reads OFFSET back through the crossing and checks a
forced code on both trims. The d_cosim check ties early to trim_fb[0] and checks that near_hi held
high steps nothing, the rail steps and a forced code on both trims.

The clock crossing check drives reg_clk at 200 MHz and clk_lg at 312.5 MHz against a scripted
line. It checks a forced band and a restart through the crossing (one clk_lg pulse for one
write), lock and band as read through STATUS and BAND, and that BAND shows only bands the
controller held. It then stops clk_lg after lock, brings it back with and without a restart,
writes a restart while clk_lg is stopped, and resets with clk_lg never started. It ends with
clk_lg running at reg_clk of 25 MHz, at 78.125 MHz (an exact sub-multiple of clk_lg / 2) and at
200 MHz with clk_lg at 300 MHz, where clock_lost must stay clear. The logic bench's dead-clock
case runs `dll_logic` with reg_clk only, writes enable and polls STATUS. It passes when
cal_fail and clock_lost read 1, lock reads 0, hold is 1 and en is 0 within 300 reg_clk cycles.

The reset test holds the register port idle and drives the sampler, arbiter and rail inputs to
X, to 0 and to 1 in separate runs. Each runs with both clocks stopped during reset, again with both running, and again
with reg_clk only, where clk_lg never starts. It checks every output in reset, just after release
and 16 reg_clk cycles later, then reads all eight addresses, and it counts every output bit that is
X or Z. Its planted case applies a patch from `tests/cases/` to a copy of `dll_regs` that leaves one
register out of the reset, and the script fails unless that run reports unknown bits.
