# Far-tap random-jitter estimate

## Method

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random jitter at the far tap (row random_jitter, figure `noise.rj_rms_ps`) is an estimate. It combines the device noise from `.noise` at held bias points with the edge's sensitivity to charge kicks in one transient. The noise at 1 to 100 MHz is slow against the 208 ps period, so each source's current is quasi-static over a cycle. A source of density i_n(f) at node n then moves the far-tap edge by the cycle-averaged sensitivity times the source:

    J_n(f) = sum over slices s of (dt_s / q) * w * i_n(s, f)
    S_t(f) = N_n * J_n(f)^2
    rj^2   = sum over n of the integral of S_t(f) from 1 to 100 MHz
    L(f)   = 2 pi^2 f0^2 S_t(f)     (f0 = 4.8 GHz)

The cycle is cut into five slices of width w = T/5. A kick of charge q (0.2 fC, spread evenly over one slice) gives the summed shift dt_s of the far-tap edges in its own input cycle and the next, against the kick-free cycles at the start of the same run. Summed over the slices, the kicks give the integral of the impulse sensitivity over the cycle, and each slice is weighted by the source's density at its own bias point, i_n(s, f). N_n is the number of independent copies of the source. One stage (stage 4) is kicked and stands for the nine stages up to ph8, both halves and both sides. The bias lines (vbn, vbp) are single nodes shared by every stage, so their kicks already carry the coherent sum along the line.

The bias points hold the clock source at the level it has at the middle of each slice, and `.noise` (without KLU) gives the input-referred current noise at each kicked node, with the models' own flicker noise. Because a held clock lets the line settle to a static state, the stage nodes at a bias point are at their resolved levels rather than mid-edge. The density at a node also contains the noise of neighbouring devices, so some noise is counted at two nodes. Both effects make the figure an estimate, and the second makes it conservative.

## Sources

| Group | Node kicked | Copies |
|-------|-------------|--------|
| stage_out | `xline.xstage4.mid_p` | 36 |
| stage_tune | `xline.xstage4.xfirst.tune_n_p` | 72 |
| bias_vbn | `vbn` | 1 |
| bias_vbp | `vbp` | 1 |
| vctrl | `vctrl` (loop capacitor, pump idle) | 1 |
| receiver | `ck_p` | 2 |
| spine | `sp8` | 1 |
| branch | `xbr8r.restore` | 1 |

vctrl is held at the lock level through 10 Mohm onto the 0.2 pF loop capacitor, with the pump idle, so the node is free above a few tens of kHz. The loop removes the line's noise below its bandwidth (30 to 120 MHz over corners, see the design description, section Pump current and bandwidth). The estimate takes no credit for it, which is conservative.

Linearity is checked by two kicks at half charge, which must give 0.4 to 0.6 of their full twins' shifts.

## Status

The bench has not yet produced a figure. The first tt run (`build/run/noise_tt`) chose band 0, where the far-tap span only reached 207.2 ps at the bottom of the search range (0.15 V) against a period of 208.3 ps, so the lock search stopped after six runs. The band search needs to move to band 1 when band 0 cannot reach the period. The ss and ff corners were not run, and the phase-noise plot was not made.
