# Offset trim and arbiter

The loop cancels its detector's offset with two cells in front of the detector. A trim cell
(dll_trim) sits in each detector input, and an arbiter (dll_arb) compares the two taps' edges
ahead of the trims. The logic sets one trim to the code's magnitude and the other to zero, and
steps the code until the arbiter's decisions balance. Everything behind the arbiter is inside the
calibration, so only the arbiter's own offset, the trim step and the stages between the tap and
the arbiter are left.

## Trim cell

| port | direction | function |
|---|---|---|
| in | input | tap (tap0 or rep8), loaded by one 2-fin rvt inverter, the detector's own monitor load |
| out | output | to the detector's ref or fb input, in phase with in, delayed by the code |
| mon | output | copy of in, in phase, taken ahead of the bank, to the arbiter |
| t0 to t7 | input | binary code, t0 the least significant bit, high (vdd) adds delay |
| vdd, vss | supply | |

The input inverter (first) drives the arbiter's copy (a 3-fin slvt inverter to mon) and a chain
of five slvt inverters to out. The bank is on the chain's four middle nodes: early_b and
upper_early rise for a rising tap edge, and late_b and upper_late fall. Each bit is a set of
nmos_slvt switches gated by its code bit, with their far ends left open, so the bank is the
switches' own channel capacitance. Bit 0 is one fin on early_b, bit 1 one fin on each of late_b
and upper_early, and bit k (k of 2 to 7) is 2^(k-2) fins on each of the four nodes, 255 fins in
all and 64 or fewer on any node. Each bit therefore outweighs all the lower bits together by one
fin on upper_late, whatever the nodes' sensitivities, and the code is monotonic by construction.

Bit 7 was added to the seven-bit cell, whose range of 23 to 33 ps fell short of 4 sigma of the
static error (see Range). Two attempts that put bit 7 on nodes of its own failed at ss 125 C
(see What failed), which is why every bit now spans both pairs of stages. The input inverter and
the mon inverter are unchanged, so the tap's load and the arbiter's copy are the same as before.

| device | size | reason |
|---|---|---|
| Ninput | rvt, 2 fins | the load that the tap saw from the detector's monitor inverter |
| Nmon | slvt, 3 fins | a sharp edge into the arbiter with little load on first |
| Nsecond, Nthird | slvt, 2 fins | set the step with the bank |
| Nfourth, Nfifth | slvt, 2 fins | the same on the second pair |
| Nout | slvt, 4 fins | a sharp edge into the detector's input inverter |
| bank | slvt, 1 to 32 fins a switch | one fin is about one step |

A fin on early_b moves the edge about twice as far as a fin on late_b, because early_b is pulled
up by a 2-fin pmos and late_b is pulled down by a 2-fin nmos. The steps therefore alternate
between a large step (bit 0 added) and a small one (a carry), and the largest step is about 1.3
times the mean.

## Arbiter

| port | direction | function |
|---|---|---|
| ref | input | mon of the ref trim (tap0) |
| fb | input | mon of the fb trim (rep8) |
| clk_lg | input | the input divided by eight |
| early | output | high (vdd) when fb's last rising edge came before ref's, registered on clk_lg's rising edge |
| vdd, vss | supply | |

The mutual-exclusion element is two cross-coupled NAND gates (ref_hold, fb_hold) with 4-fin
pull-downs and 1-fin pull-ups. A metastability filter gives each side a grant only when its node
sits a threshold below the other. A grant counts only while both inputs are high (a 3-input NAND
of the grant and both inputs), because when the first input falls the other side wins the mutex
for the rest of its pulse. The counted grant sets a NAND latch (ref_won, fb_won), which holds the
last decision until the next pair of rising edges, and a transmission-gate flop registers fb_won
on clk_lg's rising edge. Each input drives one NAND input, and one middle and one bottom input of
the two 3-input gates, so ref and fb see the same load.

## Benches

`bench/trim.sh` drives two of the project's branches from one inverter chain to tap0 and rep8,
each loaded by a dll_load for the sampler's input. Both taps feed a trim, the trims' mon outputs
feed a dll_arb and their outputs feed a dll_pfd held disabled. The ref trim steps through all
256 codes, each held for two periods after six periods at code 0, at 4.8 and 2.4 GHz in one run
each (JOBS runs at once, 2 by default). It prints the step and range figures, the code-0 delays of
out and mon, how far mon moves over the codes, and the slowest 10 to 90% edge of early_b, late_b
and out at code 0 and at code 255, and it writes `trim.tab` (code, delay in ps at each frequency).

`bench/trim_table.sh` holds the short table that the loop bench and the mismatch bench measure in
their own runs: codes 0 to 8 and each upper bit alone on the same deck, and code 255 as a check.
Every other code is summed from its three lower bits and its upper bits' own steps, and the
sum's error at code 255 is logged.

`bench/arb.sh` drives the two taps from their own sources and branches with the same loads, both
trims at code 0, the arbiter and the detector. Every transistor carries a threshold offset drawn
with 10 mV sigma (`bench/draws.sh`), for seeds 1 to 20, and seed 0 has none. The draws reach
inside the subcircuits: two instances of a two-level subcircuit drew four different currents. For
each seed a coarse sweep of the fb source's skew (24 cycles over plus and minus 5 ps) and a fine
sweep (24 cycles over one coarse step either side of the coarse flip) each run in one transient,
and `meas arbiter` takes the flip midway between the last early and the first late decision, at
the arbiter's inputs and at the taps. The arbiter's offset is its flip at its inputs, and the
front offset is the flip at the taps less that, which is the part of the trims' input and mon
stages that the calibration cannot see. clk_lg runs an eighth of a period slow, so its edge walks
over the decisions, and `early` must sit within 10% of a rail just ahead of every clk_lg edge.
The sweeps replace a bisection, since one transient holds 24 trials.

## Figures

Every figure below is from the schematic. The arbiter bench ran on the netlists of commit
f6ccb2d on 2026-12-23, at tt 25 C in `build/run/arb_tt` (started 04:53 UTC, before the commit,
with the same netlists) and at ss 125 C in `build/run/arb_ss_c` (started 05:30 UTC).

| figure | tt 25 C | ss 125 C | limit |
|---|---|---|---|
| arbiter offset, seed 0 | -0.018 ps | 0.018 ps | |
| arbiter offset sigma, seeds 1 to 20 | 0.222 ps | 0.334 ps (missed) | 0.25 ps |
| arbiter offset, worst seed | 0.405 ps | 0.611 ps | |
| front offset (input and mon stages), seed 0 | 0.018 ps | 0.022 ps | |
| front offset sigma, seeds 1 to 20 | 0.273 ps | 0.421 ps | |
| front offset, worst seed | 0.571 ps | 0.871 ps | |
| largest flip gap (resolution) | 0.038 ps | 0.038 ps | |
| `early` margin from mid-supply at clk_lg edges | 1.00 | 1.00 | |
| CPU time (wall on two workers) | about 35 min (19.6 min) | 40.5 min (23.1 min) | |

The seven-bit cell's trim bench (commit f6ccb2d and c8a7684, 2026-12-23, folders
`build/run/trim_*`) gave largest steps of 0.260 to 0.354 ps and ranges of 23.3 to 32.5 ps at
4.8 GHz over tt, ss and ff at both temperature ends, monotonic everywhere.

The eight-bit cell ran on commit f6ad520 on 2026-12-23, in the folders below. Steps and ranges
are given at 4.8 / 2.4 GHz, the other figures at 4.8 GHz. The mon shift is how far mon moves from
code 0 to code 255. The edge columns give the slowest 10 to 90% edge of any of the four bank
nodes and of out, at code 0 and at code 255, against a half period of 104 ps at 4.8 GHz.

| corner | largest step, ps | smallest step, ps | range, ps | monotonic | out at code 0, ps | mon at code 0 / shift, ps | bank edge, ps | out edge, ps | run |
|---|---|---|---|---|---|---|---|---|---|
| ss 125 C | 0.352 / 0.353 | 0.160 / 0.152 | 70.4 / 70.4 | 1 | 55.4 | 13.9 / -0.041 | 23 / 57 | 7.7 / 15.2 | `build/dev/trim_ss125_c` |
| ff -40 C | 0.259 / stopped | 0.103 / stopped | 51.5 / stopped | 1 | | | | | `build/dev/trim_ff_m40_c` |

The bank's two extra stages and its off switches raise the delay from tap to out at code 0 from
34.5 to 55.4 ps at ss 125 C. Both detector inputs carry it, so the loop does not see it. The
largest bank edge at code 255 is about half the half period at 4.8 GHz, and out's own edge stays
under 16 ps. The arbiter's copy is taken ahead of the bank, and mon moves by 0.04 ps or less
over the whole code.

At ff -40 C the 4.8 GHz leg finished and its steps were read with `meas steps` as the bench
reads them, and the 2.4 GHz leg was stopped after 24 minutes for lack of time, so the bench
printed nothing there. The bench did not run on the final cell at tt 25 C, ss -40 C or ff 125 C. The
first eight-bit cell's tt 25 C run is under What failed.

## Range

The 20-seed mismatch runs of commit c8a7684 (see the mismatch note) found offset codes with a
sigma of 36.7, 38.9 and 27.6 steps of the seven-bit cell at tt, ss 125 C and ff -40 C. The pump
and detector are unchanged, so the static error in ps is taken as those sigmas times that cell's
mean step at 4.8 GHz.

| corner | static error sigma, ps | 4 sigma, ps | range at 4.8 GHz, ps | met |
|---|---|---|---|---|
| tt 25 C | about 7.5 | 30 | not run on the final cell | |
| ss 125 C | 9.95 | 39.8 | 70.4 | yes |
| ff -40 C | 5.06 | 20.3 | 51.5 | yes |

The 20-seed runs were made at 4.8 GHz alone, so the static error at 2.4 GHz is not known.

## What failed

- The first eight-bit cell (commit 94c6d2a) put bit 7's 64 fins on each of early_b and late_b.
  At tt 25 C (`build/dev/trim_tt`, 2026-12-23) it was monotonic with a largest step of 0.296 ps
  and a range of 50.9 ps at 4.8 GHz, but its slowest 10 to 90% edges at code 255 were 61 ps on
  early_b and 79 ps on late_b (20 and 24 ps at code 0) against a half period of 104 ps. At
  ss 125 C (`build/dev/trim_ss125`) early_b rose only to 0.52 V and late_b fell only to 0.31 V
  near code 255 at 4.8 GHz, so out gave runts of 0.32 to 0.36 V with vdd at 0.665 V, and the
  bench found no rising edge at code 250. Bit 7 moved to its own pair of stages, so that no node
  carries more than 64 fins, as in the seven-bit cell.
- With bit 7 alone on the second pair (commit 6d2f0b8, ss 125 C, `build/dev/trim_ss125_b`) every
  node swung to within 0.05 V of the rails, but bit 7 moved out by 32.6 ps where bits 0 to 6
  together moved it by 35.8 ps, so code 128 read 3.15 ps below code 127 at 4.8 GHz. The lower
  bits' slow edges on the first pair also slow the second pair's input, which bit 7 alone does
  not. Every bit now spans both pairs, so that codes 127 and 128 differ by one fin.
- The first bank had ideal capacitors of 0.05 fF a unit behind one switch fin each. The switches'
  channel capacitance was larger than the capacitors, so the step was 0.88 ps and the range
  101 ps at tt 25 C. The capacitors were removed, and the switch fins are the bank.
- With each code held for one period, the 2.4 GHz run at ff -40 C read steps of 0.40 and
  -0.03 ps at codes 63 and 64, and smaller errors at 15, 31 and 47. The first edge after a large
  bit turns on comes up to 0.3 ps late, because the switches' open ends take more than a cycle to
  reach their periodic level. The bench holds each code for two periods, and in the loop a code
  holds for many cycles.
- The tap edge sat too late in its code slot at ss 125 C with a weak bench driver (92 ps from
  source to tap at tt), so the slowest output edge fell into the next slot. The bench driver was
  made stronger, and each slot now starts a tenth of a period ahead of the source edge.
- The trim bench's operating point failed at tt -40 C, with the bank's open switch ends and the
  arbiter's latches. The trim bench starts from zero (`uic`) with the latches set by `.ic`. The
  arbiter bench keeps its operating point with nodesets on the latches, which converged at tt and
  ss.
- The first arbiter had 2-fin devices throughout its NAND gates. A 10 mV offset on one device
  at a time moved the flip by about 0.13 ps for each of the ref side's input pull-down, stack
  pull-down and cross-coupled pull-up (tt 25 C, a development deck of the trims and the arbiter
  alone), and seed 1 read -0.42 ps. 4-fin pull-downs and 1-fin pull-ups brought each share to
  0.07 to 0.08 ps. At ss 125 C, 6-fin pull-downs did not help further, because the input
  pull-down's share grew with the load on mon.

## Open

- The arbiter's offset sigma is 0.334 ps at ss 125 C, over its 0.25 ps. In the development deck
  at ss 125 C the ref side's input pull-down, stack pull-down and cross-coupled pull-up moved the
  flip by 0.08, 0.14 and 0.07 ps for 10 mV each (within 0.035 ps), so the NAND pair's own
  regeneration sets most of it, and stronger pull-downs load mon instead. Lighter hold nodes and a
  stronger mon stage are the next things to try.
- The front offset, 0.273 ps sigma at tt and 0.421 ps at ss, lies between the tap and the arbiter,
  where the calibration cannot see it. With the arbiter's own offset it leaves 0.35 ps sigma at
  tt and 0.54 ps at ss (root sum of squares) on the lock point, more than the budget's 0.25 ps for
  the arbiter. The input inverter is fixed by the tap's load, and the mon inverter switches on
  first's slow edge.
- The steps alternate (see the cell), so the largest step, which is the calibration's residual,
  is about 1.3 times the mean. Weaker late_b drive or pmos switches on late_b would even them out.
- In both benches one dll_load stands in for the sampler's input on each tap. The lane
  interpolator's input stage on tap0 (dll_pi_load) is not on the tap, since the benches' cell
  list does not hold it.
- No run placed clk_lg's edge on a metastable decision on purpose. The walking clk_lg of the
  arbiter bench found `early` at a rail at every read.
