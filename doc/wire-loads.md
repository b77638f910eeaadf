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

<!-- figures: written by bench/wire_loads.sh, do not edit by hand -->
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
