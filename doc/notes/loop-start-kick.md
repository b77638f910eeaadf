# Whole loop: the start kick

The lock bench starts the whole transistor loop with vctrl preset about 20 ps from lock and en
high from time zero, so that the detector opens on the first rising edge of ph4. Two effects
moved vctrl before the first clean cycle, so that the loop did not start where the preset said.

## What failed

In the first tt run (`build/loop/tt_lock2/spec/lock/tt/lock_first`, band 1, vctrl preset to
0.320 V for -20 ps), vctrl rose to 0.364 V within the first 0.55 ns, and the first traced error
was -32 ps where the model, from the same vctrl, gave -19 ps. In the ss run
(`build/loop/ss_lock/spec/lock/ss/lock`, band 0, preset to 0.311 V for +20 ps), vctrl rose to
0.366 V within 1 ns, and the error at the first cycle that reached ph8 was -2.9 ps, too small for
the step comparison.

## Cause

The enable latch of dll_pfd has no reset. Its slave holds whatever the operating point gives it,
and en rises within 30 ps of time zero, before the first en_ck edge, so the detector can open at
once. In the tt run vctrl started to rise at 0.15 ns, after the first ph0 edge at the far tap
(0.126 ns) and before the first ph4 edge (0.258 ns), so the detector was open from the start.

The first input pulses are also lost before ph8 (R16): one at tt (the first ph8 edge came at
0.526 ns, from the second cycle) and three at ss. With the detector open, each ph0 edge without
its ph8 edge gives UP until the next ph8 edge arrives, about 40 mV of vctrl a cycle at tt. This
part is what the circuit does when it is started this way, and no preset of a latch removes it.

## Fix and what is still open

The whole-loop deck now starts the enable latch closed (`.ic` on `xcore.xpfd.slave`), as a
reset would. The rerun at tt is `build/loop/tt_lock2/spec/lock/tt/lock`. The bench also compares
the model with the transistor loop from the first cycle that reaches ph8 (after three ph8 edges),
with the model started from the vctrl that the transistor loop has at that cycle, so both start
from the same state.

The ss kick is still open. The loop only starts without it if the detector opens a few input
cycles after the clock starts while hold is already released, as it does after a band search. In
the band_override mode of dll_ctrl, hold and en both follow enable, so the bench cannot do this.
dll_pfd's enable latch also needs a reset for a defined start outside the bench.
