# Pump up and down matching under mismatch

At lock both switches of the pump are on for the detector's reset-limited pulse (25 to 40 ps), so
any difference between the current of the source and that of the sink leaves net charge on vctrl
every cycle. The loop answers with a static phase error of about the mismatch share times the
pulse width, and that error lands on the ph7 to ph0 spacing at the far tap.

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

## Nominal behaviour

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

static_error_ok, pulse_window_ok, enable_ok and gain_sign_ok are 1 in every run. The pump's power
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

## Still open

The worst static error under mismatch, 1.4 ps at tt and 2.0 ps at ss, is above the static phase
error budget in the architecture (section Budgets: 1 ps, of which the pump takes 0.3 ps and the
detector paths 0.5 ps). Half of the remaining spread comes from the detector. The four-tap mismatch bench has not
been run with this pump, and the model's pump table and loop bandwidth rows have not been
updated for the servo.

## Check in the four-tap deck, and why the design keeps the replica pump

The mismatch bench was started at tt with the servo pump (`signoff sim
signoff/jesspinedll.toml mismatch --corner tt --out build/check/mismatch_tt`, schematic). Its
circuit without offsets, in band 1 at 4.8 GHz, reached zero mean pump current at vctrl 0.3170 V
with ph8 5.53 ps early at the far tap, where the replica pump had locked 1.51 ps late
(`build/star/mismatch_tt`). The run was stopped there, before its seeds, because that nominal
offset alone would miss the static phase error budget and move the lock bench's figures. In band
1 the pump carries about 45 uA against the 103 uA of the pump testbench, so a fixed charge per
cycle from the switches and the idle node weighs more than twice as much there.

Together with the changed dc and table readings and the higher gain above, the servo pump is
not in the design yet. It stays on the branch `pump` (commits c6fb0cf, 6963b45, 90dbe02) as the
first attempt at R24, and the design keeps the replica-matched pump, whose offsets set the
spacing row's figure (doc/notes/mismatch.md). The next attempt must find the -5.5 ps in band 1,
follow the pump table, and fit the bandwidth rows to the servo's gain.
