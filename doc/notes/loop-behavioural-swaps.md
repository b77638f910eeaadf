# Closing the loop on behavioural blocks first

The loop was first closed with every block replaced by a behavioural stand-in with the same
ports (`bench/behav/dll_behav.sp`, then run by a driver around the first lock bench; both drivers
were retired when the loop benches replaced that bench, and the stand-ins are kept).
Blocks were then swapped for their transistor versions. These runs feed no row. All runs are
tt, 25 C, 4.8 GHz, schematic or stand-in as named.

## Behavioural detector

The first stand-in detector used XSPICE flops behind adc bridges. UP and DN stayed low for two
nanoseconds after en rose and then latched high together, so the loop saw no correction. The
detector was rewritten with analog latches that set on an edge found against an RC-delayed copy
of the input, and the loop locked.

## Swap sequence

| run (TAG) | transistor blocks | start error | locked | phase_err_ps | ph7 to ph0 (ps) |
|---|---|---|---|---|---|
| all stand-ins | none | +31.7 ps | 1 | 0.0003 | 26.18 |
| swap1_pfd | dll_pfd | +31.7 ps | 1 | 1.49 | 24.71 |
| swap2_cp | dll_pfd, dll_cp | +31.7 ps | 1 | 0.0001 | 26.15 |
| whole loop (`make lock`, 80 settling cycles) | every block | +30.4 ps | 1 | 0.031 | 25.77 |

The stand-in pump reads only the levels of up and dn. The transistor detector drives each
switch pair with a deliberate overlap and its up and dn pulses differ by about 0.8 ps at mid
supply, which the transistor pump is trimmed for. The stand-in pump turned that into 1.49 ps of
static error, which the transistor pump removed again.

With the transistor pump the loop settled within about 25 input cycles, against about 100 with
the stand-in pump. The stand-in line's delay gain at lock is larger than the transistor line's,
and the transistor pump delivers about 100 uA at vctrl, so the loop gain per cycle is higher
here than in the whole transistor loop. The line stand-in was dropped next, together with the
bias, because the transistor stages need vbn and vbp from the transistor bias, and the divider,
sampler and dummy loads followed in the same run.

In the whole transistor loop the band search chose band 3 at 4.8 GHz, and the error decayed
with a time constant of about 2.5 ns, twelve input cycles, so that it lay within 0.2 ps of its
final value about 50 cycles after the detector opened. The transistor line's delay gain at lock
is about 415 ps/V. The same run also showed two bench faults. Both a .tran line and a run
command in the control block made ngspice run every analysis twice in batch mode, which
doubled the bench's time, so the analysis now runs from the control block alone. A script
edited while it ran read a cut line, so benches are no longer edited during a run.

The loop gain at ss is expected to be about a third of tt's (pump current 75 against 103 uA,
relative delay gain about 1.1 against 2.0 per volt, loop capacitor 1.2 times larger), so the
lock bench settles for 110 cycles at every corner.
