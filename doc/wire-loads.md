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
