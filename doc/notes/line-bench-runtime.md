# Line bench: run time

The line bench takes 8 to 14 minutes at one corner and temperature on one thread, where a few
minutes were planned. The figures below are from bench/line.sh runs on this machine while other
simulations shared it.

## Why it takes that long

The bench holds about 700 BSIM-CMG instances: ten stages and the dummy driver of dll_line, nine
phase drivers, eight real branches with two dll_load monitors at every end, the input buffer and
the bias. One Newton iteration costs about 5 ms, and a time point about four iterations. Steps
longer than 4 ps abort, and shorter ones are needed in parts of the ff -40 C run, so a band of
3 to 5 ns of simulated time costs 20 to 50 s. Each band needs three warm-up edges at its first
point, 500 ps of bias settling after each of the two vctrl steps, and one full ph0-to-ph8 delay
per point.

## Runs

At tt 25 C the bench took 10.6 minutes and at ss 125 C 8.1 minutes. At ff -40 C it took 13.6
minutes, because nine bands ran twice after their transients aborted at a 4 ps step. A step that
had to be shortened now stays short for the later bands of the run, and ff -40 C takes 11.0
minutes with one band run twice.

## Capacitor-timed line

The two-half stage doubles the line's transistors (400 in ten stages), and point 1 now has five
warm-up edges. With 500 ps of settling after each vctrl step, periods 1.15 times the predicted
delay and a wait of 1.1 periods, the runs took 12.4 minutes at tt -40 C, 12.8 at ff -40 C,
11.0 at ff 125 C, 13.2 at tt 125 C, 16.2 at ss 125 C and 17.1 at ss -40 C, while other
simulations shared the machine (folders `build/analog/r2/line2_*`). With
350 ps of settling, periods 1.1 times the prediction and a wait of 0.9 periods, the ss runs took
29 and 25 minutes, because the late ph8 edges made most bands run twice (`line3_ss_125`,
`line3_ss_-40`). The bench is back on the first set of waits, so the ss runs stay above the
15-minute limit on a loaded machine, and that limit is still open.

## Two points a band

The rows read only the delays at the two ends of the control window, so each band now runs
0.45 V and then 0.25 V, and the middle point is gone. The log gives the mean gain over the window
in its place. At ss the figures stayed within 0.1% of the three-point run (f_high 5.3822 GHz,
overlap 25.60% at 125 C, 34.17% at -40 C) and both temperatures took 1541 s of CPU, 12.8 minutes
each, while other runs shared the machine (run `build/me/liness`). The three-point bench took
10.7 minutes each at tt (`build/me/linett`).
