# Line: capacitor-timed stage for matching

The second loop's stage no longer starves its inverters. Each phase step (`dll_stage`) is two
half stages in series, and each half is a differential pair of slvt inverters at full gate drive
with a weak cross-coupled keeper. Its delay is set by ideal capacitors: a fixed load, the band
bank, and four tuning capacitors behind slvt pass devices whose gates sit on vbn and vbp. The
bias (`dll_bias`) turns vctrl into a control current and drops it across two resistors, so vbn
falls and vbp rises as vctrl rises, and the line gets faster.

## What failed

The first loop's feet and heads ran near weak inversion (vbn 0.27 to 0.30 V at tt), where 10 mV
of threshold moves a starved device's current by 11 to 18%. The review measured 9 to 19% of the
spacing as sigma for a stage, against the 2% (0.5 ps at 4.8 GHz) that the spacing budget leaves
to the line.

## What was tried

Every candidate was run as a chain of seven stages driven by inverters, each output loaded by a
phase driver with 100 fF on its output, at tt 25 C. Sigma is over two middle stages and 20 fixed
seeds (40 stage delays), with 10 mV sigma on every transistor of the stages. The decks and runs
are under `build/analog/explore/`.

| candidate | stage delay | sigma | sigma / delay |
|---|---|---|---|
| one full-drive lvt pair (4 fins), lvt MOS varactors on vbn and vbp, band 3 | 21.8 ps | 0.58 ps | 2.6% |
| the same with slvt inverters | 20.5 ps | 0.50 ps | 2.5% |
| two half stages, lvt inverters (4 fins) | 26.0 ps | 0.43 ps | 1.6% |
| two half stages, slvt inverters (4 fins) | 21.4 ps | 0.33 ps | 1.5% |
| two half stages, slvt (6 fins), MOS varactors, real bias, band 2, vctrl 0.35 V | 24.6 ps | 0.42 ps | 1.7% |
| two half stages, slvt (6 fins), pass-device tuning, ideal vbn 0.55 V | 27.1 ps | 0.46 ps | 1.7% |

In the first candidate the inverters gave 0.48 ps of the 0.58 ps, the varactors 0.10 ps and the
keeper 0.07 ps (each group run alone with offsets). Splitting the step into two halves with their
own devices gave the largest cut, because it averages two sets of inverters and halves the load
each one drives, so the edges stay fast where the next input switches. Tuning by capacitance
adds little, because a threshold offset on a tuning device only shifts where it connects its
capacitor by 10 mV.

## Why pass devices and not varactors

MOS varactors (gate on the output, source and drain on vbn or vbp) tuned well, but with them the
operating point ended in NaN in many line bench decks at -40 C, at tt, ss and ff (for example
band 2 and band 4 at tt -40 C). Removing the varactors made the same decks converge, and neither
a 1 ohm split of source and drain nor a body tie helped. Pass devices with ideal capacitors have
no device with source tied to drain, and their tuning scales with cscale like the band bank,
so the tuning keeps the same share of a band at every corner. That share sets the band overlap,
which with varactors fell below zero at ss 125 C.

## Design values

| item | value | reason |
|---|---|---|
| inverters | slvt, 6 fins, l = 20 nm | largest overdrive, 10 mV moves the current least |
| keeper | rvt, 1 fin | averages the two rails of the edge |
| tuning | slvt pass devices, 8 fins, 1.8 fF each (four a half) | about 1.3 band steps of tuning over the window at ss 125 C |
| band bank | 1.44, 2.62, 5 and 9.76 fF a side of each half, rvt switches 3 to 24 fins | not quite binary, because the delay grows faster than the capacitance, so that every band step is about equal |
| bias gain | 600 ohm degeneration, 1.2 kohm loads | vbn 0.62 to 0.39 V and vbp 0.08 to 0.31 V over the window at tt |
