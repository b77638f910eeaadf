# Pump up and down matching under mismatch

At lock both switches of the pump are on for the detector's reset-limited pulse (25 to 40 ps), so
any difference between the current of the source and that of the sink leaves net charge on vctrl
every cycle. The loop answers with a static phase error of about the mismatch share times the
pulse width, and that error lands on the ph7 to ph0 spacing at the far tap.

The pump in the design is the denser replica pump of attempt 8, at the end of this note. The
sections before it keep the record of the first replica pump and of the servos, whose figures
are from their own runs.

## What failed

In the four-tap mismatch bench (tt, 4.8 GHz, band 1, 10 mV sigma of threshold on every
transistor) seed 1 locked with ph8 21.8 ps early at the far tap, a spacing error of 19 ps against
the specification's 3 ps, while the circuit without offsets locked within 1.5 ps. At the nominal
lock vctrl that seed's pump delivered a mean 3.2 uA into vctrl. These figures come from the
four-tap bench's own transistor runs and were not repeated here.

## Cause

The first pump set the sink to the source current with an amplifier around a separate replica
branch, and an idle buffer held the idle node at vctrl. The output source and sink are other
devices than the replica's, and they run near weak inversion (about 2 uA a fin), where 10 mV of
threshold moves a current by 20 to 40%. The replica loop therefore matched two devices that
carry no charge to vctrl, and the output pair kept its own offsets.

A copy of the pump and detector testbench with draws on every transistor of both cells (eight
fixed seeds, vctrl 0.35 V, the testbench's reference current of about 103 uA at tt) confirms it.
The up and down currents of the dc deck differ by -25% to +83% over the seeds, the idle buffer's
offset reaches 217 mV, and the static error from the zero-offset charge and the gain of the
plus and minus 10 ps runs reaches 16.8 ps.

| corner | static error sigma | worst | run |
|---|---|---|---|
| tt 25 C | 9.49 ps | 16.8 ps (seed 6) | `build/pump/old_tt` |
| ss 125 C | 9.13 ps | 16.1 ps (seed 6) | `build/pump/old_ss` |

Every figure in this note is from the schematic, with seeds 1 to 8 and seed 0 as the circuit
without offsets. The scratch driver is `build/pump/mm.sh`, which takes the header and cells of a
`signoff sim` run of the pfd_cp bench and the bench's own decks.

## Attempt 1: servo on the output devices

The replica branch, its amplifier and the idle buffer are gone. The same folded amplifier now
compares the idle node with vctrl and drives the sink's gate. While both switches face the idle
node, any difference between the source and the sink charges it, so the servo sets the sink to
the current of the very source that feeds vctrl. Only the amplifier's offset times the output
conductance of both devices, and the difference of the switch thresholds, are left.

Both the amplifier's output and the idle node are high-impedance nodes, so the loop has two low
poles. Without compensation the loop gain crossed unity with 12 degrees of margin (tt, 100 fF on
idle, 200 fF on the sink's gate). The idle node now has 50 fF for the switching kicks and a
1 pF capacitor in series with 2 kohm, whose zero sets the margin, with 100 fF on the sink's
gate. A 5 kohm and 10 fF filter keeps the kicks out of the amplifier's input.

The loop was opened at the sink's gate in an ac run (`build/pump/ac_final.txt`, both switches
idle, the testbench's reference current).

| corner | vctrl 0.25 V | 0.35 V | 0.45 V |
|---|---|---|---|
| tt 25 C | 40 dB, 263 MHz, 65 deg | 46 dB, 385 MHz, 61 deg | 41 dB, 376 MHz, 63 deg |
| ss 125 C | 34 dB, 115 MHz, 66 deg | 38 dB, 156 MHz, 66 deg | 27 dB, 128 MHz, 73 deg |
| ss -40 C | 47 dB, 199 MHz, 62 deg | 51 dB, 304 MHz, 58 deg | 47 dB, 300 MHz, 60 deg |
| ff -40 C | 43 dB, 548 MHz, 63 deg | 48 dB, 863 MHz, 54 deg | 47 dB, 891 MHz, 54 deg |
| ff 125 C | 29 dB, 246 MHz, 71 deg | 37 dB, 432 MHz, 66 deg | 29 dB, 386 MHz, 72 deg |

At tt and 0.35 V the margin stays at 60 and 61 degrees with the reference resistor at 32 kohm
and 8.2 kohm instead of 11.5 kohm, which brackets the pump currents of band 0 and band 15.
A 5 uA step into the idle node at 0.35 V (`build/pump/step.txt`) peaks at 6.7 mV (tt), 8.5 mV (ss) and 5.0 mV (ff), and settles to a
tenth of that 0.95 ns, 2.5 ns and 0.43 ns after the step. The undershoot is 3% of the peak at tt
and 9% at ff.

With draws on every transistor of both cells, the same seeds give:

| corner | static error sigma | worst | run |
|---|---|---|---|
| tt 25 C | 0.88 ps | 1.38 ps (seed 8) | `build/pump/new_tt` |
| ss 125 C | 1.36 ps | 1.98 ps (seed 8) | `build/pump/new_ss` |

At the top of the window (vctrl 0.45 V) the spread is larger, because the source has little
headroom there and its current follows the drain voltage that each switch's threshold sets.

| corner, vctrl 0.45 V | sigma before | worst before | sigma after | worst after | runs |
|---|---|---|---|---|---|
| tt 25 C | not run | not run | 1.24 ps | 1.75 ps | `build/pump/new_tt_045` |
| ss 125 C | 9.48 ps | 16.3 ps | 2.40 ps | 3.65 ps | `build/pump/old_ss_045`, `new_ss_045` |

Per seed, static error at vctrl 0.35 V before (replica) and after (servo), with the dc deck's
up and down mismatch before and the servo's held offset (idle against vctrl) after:

| seed | tt before | tt after | ss before | ss after | tt mismatch before | tt servo offset |
|---|---|---|---|---|---|---|
| 0 | 0.03 ps | 0.06 ps | 0.05 ps | 0.06 ps | 0.1% | 0.9 mV |
| 1 | -10.31 ps | -0.27 ps | -9.58 ps | -0.69 ps | 30.1% | 12.3 mV |
| 2 | 6.33 ps | 0.65 ps | 8.10 ps | 1.01 ps | 82.7% | 21.5 mV |
| 3 | 3.26 ps | -1.29 ps | 2.23 ps | -1.94 ps | 12.8% | 21.4 mV |
| 4 | -9.23 ps | -0.50 ps | -9.68 ps | -0.58 ps | 22.5% | 9.9 mV |
| 5 | 2.97 ps | -0.35 ps | 2.73 ps | -0.36 ps | -25.4% | -14.9 mV |
| 6 | 16.82 ps | 1.04 ps | 16.09 ps | 1.86 ps | 4.3% | -16.0 mV |
| 7 | 8.01 ps | 0.52 ps | 7.11 ps | 0.60 ps | 23.2% | 53.3 mV |
| 8 | -6.88 ps | -1.38 ps | -5.31 ps | -1.98 ps | 7.1% | 6.1 mV |

With draws on the detector alone the error is 0.46 ps sigma and 0.89 ps worst at tt
(`build/pump/new_tt_pfd`), and with draws on the pump alone 0.45 ps sigma and 0.97 ps worst over
six seeds (`build/pump/new_tt_cp`). Seeds 2 and 7 of that run failed to find an operating point
("timestep too small" on ibias) and give no figure. The error does not follow the servo's offset
(seed 7 holds 53 mV and gives 0.52 ps, seed 8 holds 6 mV and gives -1.38 ps at tt), so the
threshold differences of the switch pairs and the detector's pulse difference take a large part
of what is left.

The servo also recovers from a long one-sided drive. With the down switch on alone for 3 ns,
then the up switch alone for 3 ns, then both idle (pump alone, vctrl held at 0.35 V,
`build/pump/rec_final_tt`, `rec_final_ss`, `rec_final_ff`), the idle node runs to 0.54 to 0.70 V
and down to 0.10 to 0.25 V, and in every seed at tt, ss and ff it comes back to the seed's own
held offset 11 ns after the last release. It is still up to 160 mV away 2 ns after the first
release, because the amplifier slews its output capacitor and the 1 pF of the idle node. Note
that the amplifier's feeds carry only about 6% more than its tail (9.9 and 9.3 uA at tt), so a
feed weakened by its draw against a strong tail can collapse the fold node.

## Attempt 2: a plain amplifier with a pmos mirror

A five-transistor amplifier (the same slvt pair, a slvt pmos mirror of 1 fin at l=60n or l=100n)
would put only the pair and the mirror into the offset. Opened at the sink's gate, its loop gain
fell at ss 125 C and vctrl 0.45 V to 16 dB (l=60n), and with l=100n the loop had no gain there,
because the mirror's output cannot reach the sink's gate voltage at the top of the window
(scratch decks `build/pump/cp_ota_60n.sp` and `cp_ota_100n.sp`). It was not taken further.

## Attempt 3: lower transconductance in the folded loads

The feeds went to l=60n with 3 fins and the mirror and load to l=60n with 1 fin, so that each
carries its current at a lower gm/I and adds less of its 10 mV to the input. At tt with the
eight seeds this gave 0.60 ps sigma and 1.20 ps worst (`build/pump/att3a_tt`). It was not taken,
for two reasons. The feeds then carry less than the tail, so in seed 1 the dc deck's operating
point latched with the fold node collapsed, the idle node 345 mV above vctrl and the sink at
3.3 uA. Its offset without draws also reaches 7.3 mV at ss 125 C and vctrl 0.45 V. Feeds of 5
and 6 fins with mirrors of 3 and 4 fins (`cp_f5m3.sp`, `cp_f6m4.sp`) cure the headroom of the
feeds but lose 5 to 10 dB of loop gain and leave up to 6.5 mV of offset at ss 0.45 V, and were
not run with draws.

## Attempt 4: wider up switches

At ss 125 C and vctrl 0.45 V the detector alone gives 0.68 ps sigma and 1.35 ps worst
(`build/pump/new_ss_045_pfd`), so the pump takes most of the 2.40 ps there. Up switches of 18
fins instead of 12, for more headroom on the source, gave 2.39 ps sigma and 3.69 ps worst with
the same seeds (`build/pump/up18_ss_045`) and were not taken. A wider switch lowers its own drop
but not the difference of the two switch thresholds, which moves the source's drain between the
up and idle states by the same amount.

## Nominal behaviour of the first servo

The pfd_cp bench (`signoff sim signoff/jesspinedll.toml pfd_cp --corner X`) passes its checks at
tt, ss and ff with the servo (runs `build/pump/new_nom_tt`, `new_nom_ss`, `new_nom_ff`, against
`base_tt`, `base_ss`, `base_ff` before the change).

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| static_error_worst_ps | 0.111 | 0.086 | 0.089 | 0.086 | 0.159 | 0.134 |
| slow_static_error_ps | 0.039 | 0.040 | 0.055 | 0.056 | 0.054 | 0.026 |
| pulse_up_ps | 30.80 | 30.80 | 37.66 | 37.67 | 27.37 | 27.37 |
| pulse_dn_ps | 29.98 | 29.97 | 36.16 | 36.16 | 26.82 | 26.82 |
| icp_ua (fitted gain) | 103.2 | 127.5 | 75.4 | 83.5 | 143.9 | 195.3 |
| gain_nonlinearity_pct | 0.83 | 3.31 | 0.90 | 1.56 | 0.82 | 5.72 |
| power_cp_uw | 176.6 | 98.7 | 122.0 | 68.3 | 261.6 | 146.3 |

static_error_ok, pulse_window_ok, enable_ok and gain_sign_ok are 1 in every run. They are also
1 at the other temperature ends (`--at temp=-40` at ss and `--at temp=125` at ff, runs
`build/pump/new_nom_ss_cold` and `new_nom_ff_hot`), with a worst static error of 0.19 ps and
0.17 ps and a fitted gain of 85.8 uA and 186.6 uA. The pump's power
falls because the replica branch and the idle buffer are gone.

Some figures of that bench move because of the servo itself.

- The dc deck holds one switch on at a time, and the servo cannot settle then, because the idle
  node has only one device. With the down switch on alone the amplifier runs to its rail, so
  dn_current_ua reads 229 to 297 uA at tt. The pump table of the model bench measures the pump
  the same way and must instead take the down current equal to the up current, or run both
  switches as the loop does.
- The gain fitted from the plus and minus 10 and 20 ps runs rises, because the servo is faster
  than the loop and also sees the charge of the phase offset on the idle node. With the servo
  settled, the charge on vctrl per cycle is the offset times Icp T / (T - t), where T is the
  period and t the down pulse (1.17 at 4.8 GHz and 1.08 at 2.4 GHz at tt). The testbench fits
  1.23, 1.11 and 1.36 times the old gain at tt, ss and ff, and its nonlinearity rises to 5.7% at
  ff. A servo slow against the loop would need tens of pF, so the loop bandwidth figures must
  take this gain from a transient run of the pump rather than from its dc currents.

## The first servo in the four-tap deck

The mismatch bench was started at tt with the first servo (`signoff sim
signoff/jesspinedll.toml mismatch --corner tt`, schematic). Its circuit without offsets, in band 1
at 4.8 GHz, reached zero mean pump current at vctrl 0.3170 V with ph8 5.53 ps early at the far
tap, where the replica pump had locked 1.51 ps late. The run was stopped before its seeds, and
the design kept the replica pump.

The offset is not a property of the servo at lock. It is the servo's memory of the deck's own
start. The star and mismatch decks hold vctrl, enable the detector from the start, and read the
pump's mean current over input cycles 4 and 5. The detector opens on the first ph4 edge, before
the first ph8 edge has reached it, so UP stays on for about one period (a mean 25.8 uA over
cycles 1 and 2). The first servo sinks that charge from its idle node, which falls 59 mV below
vctrl. The servo then lowers the sink to pull the node back, and returns the charge through
vctrl over the next nanoseconds, a share of t/(T - t) of it, where t is the down pulse and T the
period.

These runs held vctrl at 0.317 V in band 1 at tt with the four-tap core and its loads (scratch
deck `star_probe.sp`, a copy of the star deck that also writes the pump's nodes, folders
`servo_b1`, `replica_b1`, `servo_b1_late`, `replica_b1_late` under `build/run_pump/scratch`).

| pump, start | cycle 3 | cycle 4 | cycle 5 | cycle 10 | cycle 20 |
|---|---|---|---|---|---|
| first servo, detector enabled at once | -0.16 uA | 0.02 uA | -0.04 uA | -0.68 uA | -1.53 uA |
| replica, detector enabled at once | -1.76 uA | -1.65 uA | -1.55 uA | -1.30 uA | -1.21 uA |
| first servo, en raised at 560 ps | -1.24 uA | -1.28 uA | -1.31 uA | -1.46 uA | not run |
| replica, en raised at 560 ps | -1.22 uA | -1.22 uA | -1.21 uA | -1.20 uA | not run |

With en raised after the first ph8 edge there is no burst, and the first servo gives the
replica's current within 0.1 uA (about 0.3 ps) in the cycles that the bench reads. Its current
still drifts afterwards, because at the -5.5 ps of this vctrl the phase offset's own charge also
reaches the idle node, which is the fitted gain's rise of the first servo.

A smaller deck shows the same without the line (`build/run_pump/scratch/band.sp`: dll_pfd,
dll_cp and dll_bias at the band's bits, ref, fb and en_ck each through a driver, branch and
monitor as in the detector table, vctrl held). Holding fb back by five periods gives two cycles
of UP after the enable, like the four-tap start. Two cycles after that burst the first servo
delivers 1.92 uA too much UP (about 9 ps of error at band 1's gain), and the excess decays with
about 1.8 ns (`sv_b1_burst`). Without the burst the first servo and the replica give 0.081 uA and
0.074 uA at zero offset, 0.37 ps and 0.34 ps (`sv_b1_0`, `rp_b1_0`), so switch charge and
feedthrough at band 1's current are not the cause.

## Attempt 5: a faster servo

The servo's amplifier went to four times its tail, feeds and loads, and its compensation to
smaller capacitors (scratch variants `v1.sp` to `v6.sp`, loop opened at the sink's gate by
`run_ac.sh`). The best, with 60 fF on the sink's gate, 500 fF and 1.5 kohm on the idle node and
20 fF of kick capacitor, crossed unity at 515 MHz with 55 degrees in band 1 at tt (the first
servo: 162 MHz, 58 degrees). After the burst it still delivered 4.7 uA, 3.9 uA and 2.7 uA in
the three cycles after it, and a version at 1.08 GHz and 44 degrees gave 5.9 uA, 2.5 uA and
-0.9 uA (`v6_b1_burst`, `v4_b1_burst`). A faster servo returns the same charge sooner, so the
cycles that the bench reads still carry it. It was not taken.

## Attempt 6: the idle path steered by the other switch

Each idle switch got a second switch in series, to the idle node while the other pump switch is
off and to a dump node held near vctrl by a buffer while it is on. The charge of a phase offset
then goes to the dump node and never reaches the servo. With a 100 fF dump capacitor the burst
still pulled the idle node 2.5 mV down, because the buffer cannot follow a one-sided pulse and
the collapsed node shares its charge with idle afterwards, so the dump node got 1 pF
(`cp_dump3.sp`). The series switches also had to carry the pump current, so they doubled the
idle path's drop. At 12 and 8 fins (`cp_dump.sp`) the source's drain sat 33 mV higher in the
idle state than at vctrl, and zero offset gave 0.43 uA of UP in band 1. Matching the drop took
24 and 16 fins, and a dummy gate on each lighter line, which loaded every detector output with
about three times its former gate and moved the detector's balance (the first servo with the
same loads gave 0.173 uA against 0.081 uA). This version left 0.265 uA at zero offset in band 1
(1.2 ps, `dp3_b1_0`) and was not taken.

## Attempt 7: a steered bus

The source's and the sink's idle switches are the first servo's, of the same size as the main
switches, and meet at a bus. The bus reaches the servo's idle node through two small series
switches that are on only while both pump switches are off, and the dump node through one of two
parallel switches while either is on. Only the difference of the two currents crosses the servo
path, so the switches are 4 fins, and every detector output carries one of them. The dump node
has 1 pF and a five-transistor follower of vctrl, as in attempt 6.

Near 0.45 V the bus's nmos switches barely turn on, and the hand-over from the servo path to the
dump node leaves the bus open for a few ps. The source then charges the bus and its own drain,
and returns the charge into vctrl when the up switch closes. Without a bus capacitor that gave
1.97 ps at 0.45 V in band 1 at tt (the first servo: -0.33 ps). 20 fF on the bus removed it (0.00
ps), but the bus then keeps part of the phase offset's charge and hands it to the idle node, and
the fitted gain rose to 1.13 and 1.27 times the dc current at tt and ff. Bus switches of 12 fins
left the error at 0.317 V as it was, and complementary switches (`cp_dump6.sp`, `cp_dump7.sp`)
left it at 0.45 V (2.02 ps). The design has 5 fF on the bus (`spice/dll_cp.sp`, a copy in
`build/run_pump/final_cp.sp`).

### Burst and static error

Two cycles after the burst the pump gives 0.08 uA and 0.09 uA, as without a burst (0.07 uA in
the same cycles, 0.08 uA settled), so the four-tap decks read its settled current
(`fin_b1_burst`, `fin_tt_b1_o0`). The current then creeps to 0.19 uA over the next 12 cycles
(about 0.5 ps at band 1's gain) while the dump node recovers from the burst and shares a little
charge with the bus every cycle.

Static error without offsets in the band deck, from the mean charge of cycles 12 to 15 at zero
offset and the slope between the -4 and +4 ps runs (band 1 at 4.8 GHz, band 15 at 2.4 GHz;
scratch drivers `band_matrix.sh`, `matrix_sum.sh` and `eval.sh`, folders `fin_*` and `c5_*`):

| corner | band 1, 0.317 V | band 1, 0.45 V | band 15, 0.35 V |
|---|---|---|---|
| tt 25 C | 0.35 ps | 0.41 ps | -0.28 ps |
| ss 125 C | 0.60 ps | 0.45 ps | -0.22 ps |
| ff -40 C | -0.02 ps | not run | -0.24 ps |

The same deck gave 0.37 ps (first servo) and 0.34 ps (replica) in band 1 at tt and 0.317 V,
and 0.48 ps and 0.56 ps at ss.

### pfd_cp bench

| figure | tt | ss | ff |
|---|---|---|---|
| static_error_ps at 0.25, 0.35, 0.45 V | -0.37, 0.04, 0.14 | -0.19, 0.04, 0.18 | -0.52, 0.01, 0.24 |
| slow_static_error_ps | 0.01 | 0.04 | -0.02 |
| icp_ua (fitted gain) | 110.1 | 75.8 | 170.9 |
| dc_up_current_ua at 0.35 V | 102.7 | 74.2 | 145.2 |
| gain_nonlinearity_pct | 2.11 | 1.16 | 3.86 |
| pulse_up_ps, pulse_dn_ps | 30.69, 29.87 | 37.53, 36.04 | 27.28, 26.73 |
| power_cp_uw | 104.6 | 72.7 | 154.6 |

Runs `build/run_pump/c5_nom_tt`, `c5_nom_ss` and `c5_nom_ff` (schematic). static_error_ok is 0
at ff, where 0.25 V gives 0.52 ps against the bench's own 0.5 ps check (the replica: 0.16 ps
worst, the first servo 0.13 ps). pulse_window_ok, enable_ok and gain_sign_ok are 1 in every
run. The fitted gain is 1.07 times the dc up current at tt, 1.02 times at ss and 1.18
times at ff (the first servo: 1.23, 1.11 and 1.36 times the replica's gain).

### Servo loop

Opened at the sink's gate with both switches idle, band bits set and vctrl held (`run_ac.sh`,
folders `acf_*`):

| corner | band 1, 0.25 V | band 1, 0.45 V | band 15, 0.25 V | band 15, 0.45 V |
|---|---|---|---|---|
| tt 25 C | 132 MHz, 54 deg | 119 MHz, 55 deg | 144 MHz, 68 deg | 203 MHz, 65 deg |
| ss 125 C | 64 MHz, 49 deg | 31 MHz, 75 deg | 64 MHz, 69 deg | 61 MHz, 68 deg |
| ff -40 C | 280 MHz, 57 deg | 290 MHz, 56 deg | 286 MHz, 68 deg | 610 MHz, 58 deg |

### Mismatch

The pump testbench with draws on every transistor of dll_pfd and dll_cp, as for the first servo
(vctrl 0.35 V, the testbench's reference current, static error from the zero-offset charge and
the slope of the -10 and +10 ps runs; scratch driver `seeds.sh`, folders `seeds_fin_tt` and
`seeds_fin_ss`). Seed 0 is the circuit without offsets, and sigma is the sample deviation of
seeds 1 to 8.

| corner | seed 0 | mean | sigma | worst |
|---|---|---|---|---|
| tt 25 C | 0.04 ps | -0.90 ps | 0.77 ps | -2.26 ps (seed 3) |
| ss 125 C | 0.04 ps | -1.24 ps | 1.06 ps | -3.24 ps (seed 3) |

| seed | tt first servo | tt design | ss first servo | ss design | tt fitted gain |
|---|---|---|---|---|---|
| 1 | -0.27 ps | -1.08 ps | -0.69 ps | -1.47 ps | 116.6 uA |
| 2 | 0.65 ps | -0.45 ps | 1.01 ps | -0.89 ps | 115.6 uA |
| 3 | -1.29 ps | -2.26 ps | -1.94 ps | -3.24 ps | 140.6 uA |
| 4 | -0.50 ps | -0.95 ps | -0.58 ps | -1.07 ps | 117.2 uA |
| 5 | -0.35 ps | -1.44 ps | -0.36 ps | -1.92 ps | 115.8 uA |
| 6 | 1.04 ps | 0.31 ps | 1.86 ps | 0.42 ps | 112.2 uA |
| 7 | 0.52 ps | -0.39 ps | 0.60 ps | -0.59 ps | 126.2 uA |
| 8 | -1.38 ps | -0.91 ps | -1.98 ps | -1.15 ps | 128.1 uA |

The design keeps most of the first servo's gain over the replica (9.5 ps sigma and 16.8 ps
worst at tt), but against the first servo every seed except seed 8 moves by -0.45 to -1.1 ps at
tt, while seed 0 stays at 0.04 ps, and the fitted gain spreads from 112 to 141 uA against 110.8
uA without offsets. Neither new block explains it alone. With draws on the four bus switches
only, seeds 1 to 8 gave 0.02 to 0.06 ps (seed 7's operating point failed on ibias, as in the first
servo's runs), and with draws on the five devices of the dump buffer only, -0.03 to 0.17 ps
(`seeds_bus_tt`, `seeds_buf_tt`, scratch drivers `seeds_bus.sh` and `seeds_buf.sh`). The shift
therefore comes from the draws of the devices that the first servo also had. With draws on the
24 devices of dll_cp alone, seeds 1 to 8 gave a mean of 0.16 ps, a sigma of 0.89 ps and -1.66 ps
worst (seed 7), with fitted gains from 87 to 134 uA (`seeds_cp_tt`, `seeds_cp.sh`). The pump's
own draws thus spread the error without shifting it, and the shift appears only with the
detector's draws as well. Which detector devices cause it was not found.

The mismatch bench at tt with one seed (`signoff sim signoff/jesspinedll.toml mismatch --corner
tt -j 1 --out build/run_pump/mismatch_tt`, schematic, 14.3 CPU minutes) locked its circuit
without offsets at vctrl 0.3005 V with ph8 0.49 ps late at the far tap, and seed 1 at 0.3427 V
with ph8 1.22 ps early. Its worst spacing error is 1.86 ps (tap tb), against the specification's
3 ps. With the replica pump the same seed locked 9.3 ps early and gave 9.97 ps. Seeds 2 to 20
and the other corners were not run.

### Four-tap deck

The star bench (`signoff sim signoff/jesspinedll.toml star --corner tt -j 1 --out
build/run_pump/star_final_tt`, schematic) locked the circuit without offsets in band 1 at
4.8 GHz at vctrl 0.3005 V with ph8 0.49 ps late at the far tap (residual 0.13 uA, within the
bench's 0.5 ps), and at 0.3669 V and 0.15 ps early with doubled wire loads. The replica pump
had locked 1.51 ps late and the first servo 5.53 ps early in the same band at tt (above). The
skew and the interpolator's step table were not compared with the replica pump's. The star bench
was not run at ss or ff with this pump.

### Pump table and the model

The pump table (`bench/table_pump.sp`) now reads the down current where the servo sets it. Its
second pump has both switches idle, and each vctrl level is its own operating point, at which
the sink's drain current is read from the device. The first pump still has up on, and its
current is read at vctrl. With dn held on alone the idle node floats and the servo rails, which
is what the table read before (dn 229 to 297 uA for the first servo at tt). The table now gives
47.57 uA up and 47.55 uA down in band 1 at 0.30 V at tt (scratch check `tabtest`). Because the
servo holds the sink to the source, the two columns agree within a few tenths of a percent. The
deck runs 272 operating points, about 100 s at tt.

The model bench with this table (`signoff sim signoff/jesspinedll.toml model --corner X`, runs
`build/run_pump/model_tt` and `model_ss`, model on the schematic's tables) gives:

| figure | tt | ss |
|---|---|---|
| bw_min_mhz | 51.17 | 27.86 |
| bw_max_mhz | 65.10 | 46.45 |
| bw_ratio | 0.0249 | 0.0186 |
| cold_lock_us | 0.1835 | 0.1836 |
| bands_rejecting_false_lock | 16 | 16 |
| unlocked_points | 0 | 0 |
| detector_offset_ps | -0.084 | 0.625 |

Every row holds at tt. At ss bw_min is 27.86 MHz against the specification's 30 MHz, where the
replica pump's table gave 27.8 MHz, so that row stays unmet. The table holds the pump's dc
currents, while the transient gain of this pump is 1.04 times its dc current in band 1 at tt
(49.1 uA against 47.3 uA in the band deck) and 1.07, 1.02 and 1.18 times in the pfd_cp bench at
tt, ss and ff. The model's bandwidths are low by that share, which matters most for bw_max at
ff, where the model was not run.

## Still open after attempt 7

- The worst static error under mismatch in the pump testbench is 2.26 ps at tt and 3.24 ps at
  ss, above the static phase error budget in the architecture (section Budgets: 1 ps), and the
  draws shift the seeds one way. Draws on the pump alone do not, so the next runs should split
  the detector's draws. The pump's own draws also spread its fitted gain from 87 to 134 uA.
- The pfd_cp bench's static_error_ok is 0 at ff (0.52 ps at 0.25 V against its 0.5 ps).
- The fitted gain is 1.07 to 1.18 times the dc current that the table holds. A transient gain
  reading in the table, or a pump whose gain equals its dc current, is still needed.
- After a long one-sided pulse the dump node recovers over nanoseconds and moves the pump's
  current by about 0.1 uA (0.5 ps in band 1).
- Not run with this pump: the star bench at ss and ff, the mismatch bench at ss and ff and with
  20 seeds, the model at ff, and the lock bench.
- The pfd_cp bench's dc deck still holds dn on alone, where the servo rails, so the bench no
  longer reports its down current or the dc mismatch. The design guide (the pump and matching
  sections), the design review's R24 row and the loop tables note still describe the replica
  pump and the old table.

## Attempt 7 in the whole loop, and why the design keeps the replica pump again

The steered-bus servo of attempt 7 was merged for a check with the project's own benches
(commit d045a1a, schematic). The star, model and mismatch benches ran:

| run | figures |
|---|---|
| star at tt (`build/check/star_tt`) | skew 0.0068 ps, monotonic 1, DNL 0.447 steps |
| model at ff (`build/check/model_ff`) | 16 bands reject false lock, bw 88.43 to 102.98 MHz |
| mismatch at ss, seed 1 (`build/check/mismatch_ss`) | spacing_err_ps 3.44 |
| mismatch at ff, seed 1 (`build/check/mismatch_ff`) | spacing_err_ps 1.13 |

The whole transistor loop did not lock with it. From the same start as before (vctrl 0.3595 V,
ph8 19.7 ps early at tt), the error crossed zero after 15 cycles, overshot to +23 ps by cycle 38,
and then ran the other way to -63.4 ps, where it stayed for the last 60 cycles (`build/check/lock_tt`:
locked 0, phase_err_ps 63.36, step_err_pct 324). At ss it ended 27.5 ps early (`build/check/lock_ss`).
With the replica pump the same runs lock within 0.5 ps. The star deck holds vctrl with a source,
so it never shows how the servo's idle path and dump follower load the loop capacitor while
vctrl moves, and that is the first place to look. The servo stays on the branch `servo`
(commit e283f0e) as attempt 7, and the design keeps the replica pump.

## Attempt 8: a denser replica pump whose idle buffer cannot rail (the design)

### Before, in the four-tap mismatch bench

The mismatch bench (`SEEDS=8 JOBS=2 signoff sim signoff/jesspinedll.toml mismatch --corner X`,
schematic, 4.8 GHz) ran on the replica pump of commit 01119a7 on 2026-12-23, in band 1 at tt and
band 0 at ss. Each seed is searched for the vctrl at which the pump's mean current is zero, and
the far tap's ph0 to ph8 error there is the static error that the offset trim must absorb.

| seed | tt vctrl | tt far-tap error | ss vctrl | ss far-tap error |
|---|---|---|---|---|
| 1 | 0.3101 V | 9.25 ps | 0.4104 V | 4.36 ps |
| 2 | 0.4691 V | -49.53 ps | 0.5150 V | -30.80 ps |
| 3 | 0.2883 V | -5.81 ps | 0.3627 V | -7.01 ps |
| 4 | 0.2334 V | 14.84 ps | 0.3091 V | 17.87 ps |
| 5 | no lock point | | no lock point | |
| 6 | 0.3042 V | -4.54 ps | 0.3794 V | -5.36 ps |
| 7 | 0.3929 V | -17.07 ps | 0.4630 V | -11.45 ps |
| 8 | no lock point | | no lock point | |

Runs `build/run/pump_before_tt` and `build/run/pump_before_ss`. Over the six seeds that lock, the
sample deviation is 23.0 ps at tt and 16.3 ps at ss, and seed 2 is the worst at both corners. Two
seeds of eight find no lock point at either corner, and the bench stops there with no spacing
figure.

| seed, corner | pump current at the search's ends |
|---|---|
| 5, tt | -32.05 uA at 0.299 V (far tap -5.6 ps), -6.63 uA at 0.150 V (+37.3 ps) |
| 8, tt | -8.77 uA at 0.299 V (-15.3 ps), -7.86 uA at 0.150 V (+35.6 ps), after coming within -0.14 uA at 0.174 V |
| 5, ss | -4.00 uA at 0.377 V, +17.46 uA at 0.150 V, and between 0.2843 and 0.2848 V it jumps between -6.7 and +5.8 uA with the far tap near +36 ps |
| 8, ss | -6.64 uA at 0.377 V, +8.51 uA at 0.241 V, and near 0.2573 V it jumps between -3.0 and +0.4 uA with the far tap near +42 ps |

At ss both failed seeds bracket zero, but the current jumps across it within a fraction of a
millivolt, so the loop has no point to settle at. The bench's search ended after its 14 runs.

### Cause

Each worst seed of the tt run was run once more in the four-tap deck (light lane set, vctrl held
at the seed's point), with its draws kept on one group of devices alone. The other draws stay in
the sequence but are multiplied by zero, so every device keeps the offset that it has in the seed.
The groups are the pump (all of dll_cp), the detector, the idle buffer, the replica amplifier, and
the output devices (the source, the sink, their replicas and the source bias pair). Scratch driver
`build/pw/tapsplit.sh`, folders `build/pw/taps/`.

| draws on | seed 2, 0.4691 V | seed 5, 0.2990 V | seed 8, 0.2990 V |
|---|---|---|---|
| every transistor | -0.00 uA (far tap -49.5 ps) | -32.05 uA (-5.6 ps) | -8.77 uA (-15.3 ps) |
| none | -10.52 uA (-50.3 ps) | -0.22 uA (+1.0 ps) | -0.22 uA (+1.0 ps) |
| pump | +0.25 uA | -14.80 uA | -5.38 uA |
| pump and detector | not run | -14.65 uA | not run |
| detector | -10.42 uA | +0.05 uA | -0.07 uA |
| idle buffer | -10.45 uA | -0.18 uA | -0.25 uA |
| replica amplifier | -11.60 uA | -10.19 uA | -0.31 uA |
| output devices | +0.85 uA | +4.77 uA | -5.31 uA |

Without the line's and taps' draws the far tap reads -50.3 ps at 0.4691 V and +1.0 ps at 0.2990 V.
At 0.4691 V the pump without draws sinks 10.5 uA to answer -50.3 ps, and the rows with the
detector or the buffer alone stay within 0.1 uA of that. In seed 2 the output devices alone move
the current by +11.4 uA from there, which is all of the shift that the pump's draws make. Seed 8
is the same case at 0.2990 V, where the output devices move the current by -5.1 uA of the pump's
-5.2 uA. In seed 5 the replica amplifier alone moves it by -10.0 uA and the output devices by +5.0
uA, but the pump's draws together move it by -14.6 uA, far from the sum of the groups (-4.9 uA).
The detector's draws add nothing to that. The rest of the -32 uA comes with the line's and taps'
draws, which put the far tap 6.6 ps earlier, so this seed's pump current changes steeply near its
operating point.

The pump testbench (pfd_cp decks, 103 uA of pump current, vctrl 0.35 V, seeds 1 to 8 of its own
sequence, scratch driver `build/pw/split.sh`) shows the same. Draws on the pump alone give 9.62 ps
sigma over seeds 1 to 7, against 9.49 ps over seeds 1 to 8 with every draw, and the dc deck holds
the idle node 15 to 217 mV off vctrl, more than 40 mV in six seeds of eight, with the replica node
up to 83 mV off. The idle buffer's tail carried half a reference (a twelfth of the pump current),
while the dc deck's up and down currents differ by up to 83% over the seeds, so the buffer ran
into its rail in most seeds.

Two causes stand behind the spread, then:

- The output devices ran near weak inversion (1.5 to 6 uA a fin at tt, gm/I of 16 to 23 per V in
  bands 0 and 1), so each 10 mV draw moved their currents by 16 to 23%. Four devices set the match
  (the source and the sink, and the replicas they are matched through).
- The idle buffer could not carry the idle node's current and railed, and the replica amplifier
  held offsets up to 83 mV, which in some seeds tips the pump into a region where its current jumps.

### Change

| device | before | after | reason |
|---|---|---|---|
| Nbias_p | pmos_rvt, 4 fins | pmos_slvt, 2 fins | keeps source_bias at 0.33 V (103 uA, tt) at the higher density |
| Nsource, Nreplica_source | pmos_rvt, 24 fins | pmos_slvt, 12 fins | twice the density, as far as band 15 allows at vctrl 0.45 V and 0.665 V |
| Nsink, Nreplica_sink | nmos_rvt, 24 fins | nmos_slvt, 6 fins | four times the density |
| Nup, Nup_idle, Nreplica_up | 12 fins | 12 fins | unchanged |
| Ndn, Ndn_idle, Nreplica_dn | 8 fins | 8 fins | unchanged |
| Nreplica_tail | 1 fin | 4 fins | two references, for more pair transconductance against the feeds |
| Nreplica_pair_a, _b | 4 fins | 16 fins | weak inversion, so the tail stays alive at 0.25 V |
| Nreplica_feed_a, _b | pmos_rvt l=30n, 3 fins | pmos_slvt l=20n, 4 fins | the whole tail current, twice a pair device's |
| Nreplica_mirror, _load | nmos_rvt l=30n, 2 fins | nmos_slvt l=20n, 1 fin | at the sink's own density, so the mirror sits at the sink's gate voltage |
| Nbuffer_tail | 1 fin | 6 fins | half the pump current, enough for the idle node's current under mismatch |
| Nbuffer_pair_a, _b | 4 fins | 16 fins | weak inversion at the larger tail |
| Nbuffer_mirror, _load | 2 fins | 4 fins | scaled with the tail |

The port list and the instance order are unchanged, so every seed draws the same offsets on the
same devices before and after. The pfd_cp bench's start level for source_bias moves from 0.28 V to
0.33 V, the new pump's level.

In the pump testbench (same seeds and scratch driver, `build/pw/A3_*` against `old_*`):

| figure | before | after |
|---|---|---|
| sigma at 103 uA, every draw | 9.49 ps | 4.11 ps |
| worst at 103 uA | 16.8 ps | 6.7 ps |
| sigma with a 40 kohm reference (45 and 49 uA, about band 1) | 19.4 ps | 8.6 ps |
| worst with a 40 kohm reference | 32.9 ps | 14.2 ps |
| sigma with draws on the output devices alone, 103 uA | not run | 3.96 ps |
| sigma with draws on the replica amplifier alone, 103 uA | not run | 0.71 ps |
| sigma with draws on the detector alone, 103 uA | 0.46 ps (attempt 1) | 0.52 ps |
| idle node off vctrl, worst | 217 mV | 64 mV (40 kohm reference) |

The output devices now set almost all of what is left. The replica amplifier's offset still
reaches 44 mV, but it acts only through the output conductance and gives 0.7 ps.

### After, in the four-tap mismatch bench

The same bench and seeds with the pump of commit 5d02f23 (`SEEDS=8`, JOBS=3 at tt and 2 at ss and
ff, schematic, 4.8 GHz, 2026-12-23). The band search picks the same bands as before (1 at tt, 0 at
ss) and band 5 at ff.

| seed | tt vctrl | tt far-tap error | ss vctrl | ss far-tap error | ff vctrl | ff far-tap error |
|---|---|---|---|---|---|---|
| 1 | 0.3324 V | 2.22 ps | 0.4144 V | 2.88 ps | 0.4394 V | 1.80 ps |
| 2 | 0.3595 V | -20.64 ps | 0.4312 V | -17.60 ps | 0.4851 V | -14.39 ps |
| 3 | 0.2797 V | -2.61 ps | 0.3543 V | -3.54 ps | 0.3715 V | -1.66 ps |
| 4 | 0.2607 V | 4.62 ps | 0.3354 V | 4.87 ps | 0.3519 V | 2.01 ps |
| 5 | 0.3087 V | -9.23 ps | 0.3859 V | -10.77 ps | 0.4195 V | -7.40 ps |
| 6 | 0.2959 V | -1.31 ps | 0.3707 V | -1.86 ps | 0.3923 V | -0.69 ps |
| 7 | 0.3673 V | -8.75 ps | 0.4378 V | -4.58 ps | 0.4944 V | -7.13 ps |
| 8 | 0.2244 V | 15.11 ps | 0.3099 V | 12.23 ps | 0.3054 V | 8.73 ps |

| corner | seeds locked | mean | sigma | worst | 4 sigma | spacing_err_ps | run | CPU |
|---|---|---|---|---|---|---|---|---|
| tt, before | 6 of 8 | -8.81 ps | 22.98 ps | -49.53 ps (seed 2) | 91.9 ps | no figure (seed 5 failed) | `build/run/pump_before_tt` | 37.0 min of analysis in the log |
| ss, before | 6 of 8 | -5.40 ps | 16.25 ps | -30.80 ps (seed 2) | 65.0 ps | no figure (seed 5 failed) | `build/run/pump_before_ss` | 51.1 min of analysis in the log |
| tt, after | 8 of 8 | -2.57 ps | 10.68 ps | -20.64 ps (seed 2) | 42.7 ps | 17.71 ps (seed 2, tap tb) | `build/run/pump_after_tt` | 30.2 min |
| ss, after | 8 of 8 | -2.30 ps | 9.28 ps | -17.60 ps (seed 2) | 37.1 ps | 15.54 ps (seed 2, tap tb) | `build/run/pump_after_ss` | 24.2 min |
| ff, after | 8 of 8 | -2.34 ps | 7.13 ps | -14.39 ps (seed 2) | 28.5 ps | 12.14 ps (seed 2, tap tb) | `build/run/pump_after_ff` | 29.6 min |

Sigma is the sample deviation of the seeds that lock. The CPU times of the after runs are the
bench's own `times`. The before runs stopped at their failed seeds before writing `times`, so
their figure is the sum of the analysis times in the seed logs.

Every seed now has a lock point, and the worst far-tap error falls from 49.5 to 20.6 ps at tt and
from 30.8 to 17.6 ps at ss. Seed 8 at tt locks at 0.224 V, below the control window. The spread is
still too wide for the planned trim, whose 127 steps of 0.4 ps cover plus and minus 25.4 ps. At tt
that range is 2.4 sigma, not 4. Plus and minus 4 sigma would take 214 steps of 0.4 ps at tt, so
the trim needs eight bits, or the pump needs the matching of a servo on its own output devices
(attempts 1 and 7), whose whole-loop dynamics are still open.

Seed 2, the worst at every corner, was split as before at its tt point of 0.3595 V (far tap -20.6
ps without the line's and taps' draws too). Without draws the pump sinks 5.02 uA there. Draws on
the output devices alone move it by +5.60 uA, on the replica amplifier alone by -0.54 uA and on
the whole pump by +5.28 uA, against +5.01 uA with every draw, so the output devices still set this
seed's error.

The mismatch bench fixes its input at 4.8 GHz in `bench/star_lock.sh`, so `--at freq=2.4` would
not reach it, and no 2.4 GHz figure was taken. At 2.4 GHz the search picks slower bands, whose
pump currents are higher, so a smaller spread is expected there, but it was not measured.

### Nominal behaviour

The pfd_cp bench (`signoff sim signoff/jesspinedll.toml pfd_cp --corner X`, schematic, runs
`build/run/pump_pfd_cp_tt`, `_ss` and `_ff`), against the replica pump's figures from the nominal
table of the first servo above:

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| static_error_ps at 0.25, 0.35, 0.45 V | | -0.27, -0.30, -0.37 | | 0.37, -0.26, -0.93 | | -0.34, -0.27, -0.23 |
| static_error_worst_ps | 0.111 | 0.370 | 0.089 | 0.928 | 0.159 | 0.338 |
| static_error_ok | 1 | 1 | 1 | 0 | 1 | 1 |
| slow_static_error_ps | 0.039 | -0.295 | 0.055 | -0.257 | 0.054 | -0.267 |
| icp_ua (fitted gain) | 103.2 | 106.1 | 75.4 | 75.0 | 143.9 | 151.1 |
| gain_nonlinearity_pct | 0.83 | 0.81 | 0.90 | 0.91 | 0.82 | 0.65 |
| pulse_up_ps, pulse_dn_ps | 30.80, 29.98 | 30.79, 29.98 | 37.66, 36.16 | 37.66, 36.18 | 27.37, 26.82 | 27.35, 26.82 |
| power_cp_uw | 176.6 | 245.2 | 122.0 | 167.5 | 261.6 | 366.0 |

pulse_window_ok, enable_ok and gain_sign_ok are 1 in every run. At ss and vctrl 0.45 V the replica
amplifier holds the replica node 7.2 mV under vctrl and the idle buffer holds the idle node 10.3
mV under it (dc deck), so the dc up and down currents differ by 1.9% and the bench reads -0.93 ps
against its own 0.5 ps check. Both offsets are systematic, since the circuit has no draws there,
and they were not split further. A likely cause is that the amplifier's mirror and load sit at
different drain voltages when the denser sink's gate voltage moves with vctrl, which the
weak-inversion sink of the replica pump hardly did. The pump's power rises by about 40%, from the
buffer's and the amplifier's larger tails.

The pump table of the lock bench's tables (dc, each band, schematic) against the CI run of commit
e4e34f2:

| corner, vctrl | band 0 up | band 1 up | band 15 up | band 15 dn against up |
|---|---|---|---|---|
| tt, 0.25 V | +7.7% | +7.1% | +0.5% | -10.8% |
| tt, 0.35 V | +8.0% | +7.2% | -1.4% | -1.6% |
| tt, 0.45 V | +7.6% | +6.4% | -5.0% | +0.1% |
| ss, 0.25 V | +7.8% | +6.9% | -2.0% | -11.4% |
| ss, 0.35 V | +7.2% | +5.9% | -4.2% | -2.0% |
| ss, 0.45 V | +5.1% | +3.0% | -7.4% | +1.3% |

The low bands carry about 7% more current, most likely because source_bias sits higher and the
copy of the reference (Nbias_n) sees more drain voltage. Band 15 carries up to 7.4% less at the top of the
window. At the bottom of the window band 15's sink falls 11% short of its source. That is about 3
ps of nominal static error in band 15 near 0.25 V, which no bench here reads, since the four-tap
and loop benches run bands 0, 1 and 5 at 4.8 GHz. A dc check with the pump testbench's reference
at 7.5 kohm (135 uA at tt, scratch `build/pw/v/b15.sh`) shows the cause. At 0.25 V the replica
amplifier drives sink_bias to 0.554 V at tt and 0.516 V at ss, its replica node then sits 24 and
28 mV above vctrl, and the sink gives 6.3% and 7.6% less than the source. With eight fins on each
sink the shortfall goes (dn 1.8% and 0.6% over up), but the mirror then sits off the sink's
density, and the replica node sits 2 to 17 mV under vctrl over the window (at ss and 0.45 V the
sink then gives 5.2% more than the source). With eight fins on each sink, a mirror and load of two
fins at the sink's density and feeds of five fins (scratch `build/pw/v/cpA5.sp`), the sink gives
1.8% less than the source at 0.25 V at tt and 2.7% less at ss, and 3.6% more at ss and 0.45 V,
and the testbench's sigma with the 40 kohm reference is 9.21 ps (worst 15.4 ps) against 8.61 ps.
That variant was not run in any bench.

### Whole loop and model

| run | locked | phase_err_ps | step_err_pct | power_mw | CPU |
|---|---|---|---|---|---|
| lock at tt (`build/run/pump_lock_tt`) | 1 | 0.078 | 5.89 | 4.494 | 13.7 min, whole loop 696 s |
| lock at ss (`build/run/pump_lock_ss`) | 1 | 0.280 | 3.02 | 4.451 | 11.7 min, whole loop 547 s |
| CI run c8g, tt and ss (replica pump) | 1, 1 | 0.204, 0.456 | 5.60, 4.66 | 4.46 (tt) | |

Both runs ran their 200 cycles with the Verilated logic in the loop, and logic_lock is 1.

The model bench (`signoff sim signoff/jesspinedll.toml model --corner X`, model on the
schematic's tables, runs `build/run/pump_model_tt`, `_ss` and `_ff`) against the CI run c8g:

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| bw_min_mhz | 51.16 | 51.35 | 27.77 | 28.22 | 88.42 | 87.87 |
| bw_max_mhz | 65.08 | 69.23 | 46.25 | 49.87 | 102.97 | 109.16 |
| bw_ratio | 0.0249 | 0.0261 | 0.0185 | 0.0197 | 0.0412 | 0.0412 |
| cold_lock_us | 0.1835 | 0.1835 | 0.1836 | 0.1836 | 0.1835 | 0.1835 |
| bands_rejecting_false_lock | 16 | 16 | 16 | 16 | 16 | 16 |
| unlocked_points | 0 | 0 | 0 | 0 | 0 | 0 |
| CPU | | 6.5 min | | 10.9 min | | 7.4 min |

bw_min rises at tt and ss with the low bands' current and still misses the specification's 30 MHz
at ss. It falls by 0.6% at ff, where it keeps a wide margin. bw_max at ff rises by 6% to 109.2
MHz, inside the 120 MHz limit with 9% of margin instead of 14%.

### Still open

- The spread is still wider than the trim. Plus and minus 4 sigma of the after figures is 42.7 ps
  at tt, 37.1 ps at ss and 28.5 ps at ff at 4.8 GHz, against 25.4 ps for 127 steps of 0.4 ps. The
  worst seed of eight (20.6 ps) lies inside that range at every corner.
- The output devices set almost all of the remaining spread, and their density is bounded by band
  15 at vctrl 0.45 V and 0.665 V, so a further reduction needs a servo on the pump's own output
  devices or a trim of more range.
- Band 15's sink falls 11% short of its source at 0.25 V (pump table). In a dc check with a 135 uA
  reference, eight fins on each sink with a rebalanced mirror cut the shortfall from 6 to 8% to 2
  to 3%, but that variant was not run in a bench.
- The pfd_cp bench's static_error_ok is 0 at ss (-0.93 ps at 0.45 V, from systematic offsets of 7
  and 10 mV in the replica amplifier and the idle buffer).
- The low bands carry about 7% more pump current and band 15 up to 7.4% less at 0.45 V, and bw_max
  at ff rises from 103.0 to 109.2 MHz.
- Not run with this pump: the mismatch bench at 2.4 GHz (the bench does not take another
  frequency) and with 20 seeds, the star, ripple and noise benches, and the split of the after
  seeds by block in the four-tap deck beyond seed 2 at tt.

