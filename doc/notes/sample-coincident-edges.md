# dll_sample: reads at coincident edges

The first pattern run at ss, 125 C (bench/div_sample_pattern.sp, nine phases 26 ps apart at a
period of 208 ps, clk_lg from dll_div8) failed its check. Two of the eight reads, 011100000 and
001110000, showed three ones where a single instant of the phases has four. No common sampling
instant explained them, while tt, 25 C and ff, -40 C passed.

With eight phases 45 degrees apart, ph_k falls at the same instant as ph_k+4 rises. In both
reads the clk_lg edge landed on such a pair (ph0 falling 1.3 ps after ph4 rising, and ph1
falling 1.4 ps after ph5 rising, schematic figures of that run). Both bits of each pair read 0, so
the sampler takes a rising input at least 1.4 ps later than a falling one at ss, through the
monitor inverter and the sense flop. Each bit on its own is a correct sample of its phase within that skew.

Nothing in the design was changed. The check now leaves out a bit whose phase has an edge within
3 ps of the common instant, twice the skew seen, and the rerun passed at all three points with 2 to 5 bits of 72 left
out, and a common instant 34.25 to 35.5 ps after the clk_lg pin edge at ss, 125 C. For the
logic this means that a read can show 00 or 11 at a falling and rising pair. A run of ones then
grows or shrinks by one, and the number of edges, which the band search counts, does not change.
