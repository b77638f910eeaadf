# Doubled wire loads

Nothing analog is drawn on ASAP7, so the margins are checked again with every wire load doubled
in place of an extracted layout. Every wire load of the design scales with `wscale`: the 0.15 fF
on each local net, the pad capacitance of the benches, and the spine branches' five RC sections
(60 ohm and 25 fF at 1x, so 120 ohm and 50 fF at 2x, since both the resistance and the
capacitance of a branch double). `make wires` runs every analog bench at every corner with
`signoff sim signoff/jesspinedll.toml BENCH --corner X --at wscale=2` into `build/wires/`, and
then writes the table below from those runs and from a 1x `signoff run` folder that you name.

## Figures

Each row gives the figure at 1x and at 2x, and in parentheses its margin to the specification's
limit (positive inside the limit, in the row's unit). The runs are named in the last two columns.
Rows whose figures are schematic say so in the configuration, and the model rows use block
tables that the same run measured with the doubled loads.

The 1x figures are from the clean-clone CI run `/tmp/ci6` (commit 9bf21c1). signoff writes no
value for a row whose bench gave no figure at one of its runs, so such a row reads "not run"
below even where other corners ran: spacing_error (9.97 ps at tt, 6.46 ps at ss, no figure at ff,
doc/notes/mismatch.md) and the line rows at ss with doubled loads (f_high 4.31 GHz, f_low
0.73 GHz and overlap 33.4% at 125 C in `build/wires/line_ss`, and no figure at -40 C).

<!-- figures: written by bench/wire_loads.sh, do not edit by hand -->
| row | limit | where | 1x figure (margin) | 2x figure (margin) | 1x run | 2x run |
|---|---|---|---|---|---|---|
| range_high | at least 4.8 GHz | tt temp=-40 | 8.6466 (+3.85) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| range_high | at least 4.8 GHz | tt temp=125 | 7.1134 (+2.31) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| range_high | at least 4.8 GHz | ss temp=-40 | 6.6774 (+1.88) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| range_high | at least 4.8 GHz | ss temp=125 | 5.3246 (+0.525) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| range_high | at least 4.8 GHz | ff temp=-40 | 11.1255 (+6.33) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| range_high | at least 4.8 GHz | ff temp=125 | 9.1333 (+4.33) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| range_low | at most 2.4 GHz | tt temp=-40 | 1.3476 (+1.05) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| range_low | at most 2.4 GHz | tt temp=125 | 1.1496 (+1.25) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| range_low | at most 2.4 GHz | ss temp=-40 | 0.8676 (+1.53) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| range_low | at most 2.4 GHz | ss temp=125 | 0.7388 (+1.66) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| range_low | at most 2.4 GHz | ff temp=-40 | 2.1378 (+0.262) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| range_low | at most 2.4 GHz | ff temp=125 | 1.8304 (+0.57) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| band_overlap | at least 10 % | tt temp=-40 | 37.13 (+27.1) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| band_overlap | at least 10 % | tt temp=125 | 31.05 (+21.1) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| band_overlap | at least 10 % | ss temp=-40 | 34.39 (+24.4) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| band_overlap | at least 10 % | ss temp=125 | 25.65 (+15.6) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| band_overlap | at least 10 % | ff temp=-40 | 43.29 (+33.3) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| band_overlap | at least 10 % | ff temp=125 | 36.96 (+27) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| false_lock_rejected | at least 16 bands | tt | 16.0 (+0) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| false_lock_rejected | at least 16 bands | ss | 16.0 (+0) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| false_lock_rejected | at least 16 bands | ff | 15.0 (-1) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| lock_sweep | at most 0 points | tt | 0.0 (+0) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| lock_sweep | at most 0 points | ss | 0.0 (+0) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| lock_sweep | at most 0 points | ff | 0.0 (+0) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| spacing_error | at most 3 ps | not run | | | | |
| spacing_error_stretch | at most 1.5 ps | not run | | | | |
| skew | at most 2 ps | tt | 0.007 (+1.99) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| skew | at most 2 ps | ss | 0.0094 (+1.99) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| skew | at most 2 ps | ff | 0.0049 (+2) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| skew_double_wire (stretch) | at most 2 ps | tt | not in the base run | 0.0054 (+1.99) |  | /tmp/ci6/build/signoff/jesspinedll |
| skew_double_wire (stretch) | at most 2 ps | ss | not in the base run | 0.0074 (+1.99) |  | /tmp/ci6/build/signoff/jesspinedll |
| skew_double_wire (stretch) | at most 2 ps | ff | not in the base run | 0.0042 (+2) |  | /tmp/ci6/build/signoff/jesspinedll |
| static_phase_error | at most 4 ps | tt | 0.2036 (+3.8) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| static_phase_error | at most 4 ps | ss | 0.4563 (+3.54) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| static_phase_error | at most 4 ps | ff | 0.3055 (+3.69) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| ripple_jitter | at most 6 ps | not run | | | | |
| random_jitter | at most 4 ps | not run | | | | |
| cold_start | at most 1.5 us | tt | 0.1835 (+1.32) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| cold_start | at most 1.5 us | ss | 0.1836 (+1.32) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| cold_start | at most 1.5 us | ff | 0.1835 (+1.32) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| power | at most 20 mW | tt | 4.459132 (+15.5) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| loop_bw_min | at least 30 MHz | tt | 51.16 (+21.2) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| loop_bw_min | at least 30 MHz | ss | 27.77 (-2.23) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| loop_bw_min | at least 30 MHz | ff | 88.42 (+58.4) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| loop_bw_max | at most 120 MHz | tt | 65.08 (+54.9) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| loop_bw_max | at most 120 MHz | ss | 46.25 (+73.8) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| loop_bw_max | at most 120 MHz | ff | 102.97 (+17) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| loop_bw_ratio | at most 0.1  | tt | 0.0249 (+0.0751) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| loop_bw_ratio | at most 0.1  | ss | 0.0185 (+0.0815) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| loop_bw_ratio | at most 0.1  | ff | 0.0412 (+0.0588) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| lock_typical | at least 1  | tt | 1.0 (+0) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| lock_corners | at least 1  | tt | 1.0 (+0) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| lock_corners | at least 1  | ss | 1.0 (+0) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| lock_corners | at least 1  | ff | 1.0 (+0) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| model_agreement | at most 20 % | tt | 12.563 (+7.44) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| model_agreement | at most 20 % | ss | 6.377 (+13.6) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| model_agreement | at most 20 % | ff | 9.447 (+10.6) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| logic_bench | at most 0  | tt | 0.0 (+0) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| logic_reset | at most 0  | tt | 0.0 (+0) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| flow_violations | at most 0  | not run | | | | |
| flow_slack_slow | at least 0 ps | not run | | | | |
| flow_slack_fast | at least 0 ps | not run | | | | |
| logic_lock | at least 1  | tt | 1.0 (+0) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| logic_lock | at least 1  | ss | 1.0 (+0) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| logic_lock | at least 1  | ff | 1.0 (+0) | not run | /tmp/ci6/build/signoff/jesspinedll |  |
| pi_monotonic | at least 1  | not run | | | | |
| pi_dnl | at most 0.5 steps | not run | | | | |
<!-- end of figures -->

## Where the margin goes

The range at the fast end loses the most. At ss and 125 C the line bench with doubled loads
gives f_high 4.31 GHz against 5.32 GHz at 1x (`build/wires/line_ss`, schematic, at ss 125 C;
the 1x figure is from `build/tap/line_ss125_final` of the tap path's rework), so range_high
turns from 0.52 GHz inside its limit to 0.49 GHz outside it. The fastest band has its bank
switched off, and an off capacitor still reaches its plate's wire load in series, so the
residual capacitance at each stage's outputs is set by those 0.15 fF plate nets and the tuning
nets. Doubling them adds about a fifth to the fast end's delay, while the slow end, where the
bank's own capacitors dominate, barely moves (f_low 0.73 GHz against 0.74 GHz, overlap 33.4%).
The same run at ss and -40 C gave no figure: band 1 failed three times in the line table
(`build/wires/line_ss`, folder `ss_temp_-40.0_wscale_2.0`), and that failure is open.

The star bench shows the same at ss: with doubled loads band 0 cannot reach the period inside
the control window, so the lock search stops at its 0.55 V limit with ph8 8.3 ps late and the
step table fails, while the skew stays at 0.0074 ps (review R25). The skew itself does not move
with the wires, because the four branches of a phase are equal and doubling them keeps them
equal.

Among the design benches, the divider and sampler bench fails its window check at ss with
doubled loads (window flop delays 12.5 and 13.5 ps against 6 to 11 ps, and the early/late flop
flipping 2.5 ps from zero, `build/wires/div_sample_ss`), because the window's RC includes local
wire. The detector and pump bench passes every check at every corner with doubled loads
(`build/wires/pfd_cp_X`). Both ran on the cells before the tap path's rework (commit bb13741).

The line and the loop were designed from delay gains measured with 1x wire loads. A layout
whose wires come close to twice the estimate would need the fast end of band 0 recovered first,
either with smaller plate nets at the bank switches or with a stage that can spend more current
at the fast end. Line at tt and ff, the model, the lock bench and the mismatch bench have not
been run with doubled loads yet, and the open item `wire_loads` names them.
