# dll_sample: early-late flop off centre

In the first cut the ph0 and ph8 trees behind the monitor inverters were alike, three inverters
each, and the clock end drove two sense-flop clocks while the data end drove two input gates.
The window sweep (the deck that is now bench/div_sample_window.sp, ph8 walking against ph0 at
4.8 GHz) showed el flipping with ph8 13.5 ps late at the pins at tt, 25 C, so the whole window sat
at +3.5 to +23.5 ps instead of around zero. The internal edges were only 1.4 ps apart. Most of
the offset is the StrongARM itself: it takes its decision about 10 ps after its clock crosses
mid-swing, so the data have to reach it that much after the clock.

The fix delays the whole ph8 tree, before its split into the direct and the delayed branch, so
that the data arrive when the flop decides. The steps, all schematic figures of that sweep in
0.5 ps steps (el flip point, ph8 minus ph0 at the pins):

| ph8 tree | tt 25 C | ss 125 C | ff -40 C |
|---|---|---|---|
| no extra stage | +13.5 ps | | |
| three more inverters | -5.2 ps | -7.8 ps | |
| two more inverters | +5.2 ps | +7.3 ps | +3.4 ps |
| two more, complement one stage later | -3.2 ps | -4.2 ps | -2.3 ps |
| two more, nfin=2 gate loads on both | +1.8 ps | +2.3 ps | |
| two more, nfin=3 gate loads on both | -0.3 ps | | -0.8 ps |

Three stages also turned the RC delay of the data branch onto the opposite edge from the clock
branch, which made the two window delays differ by up to 1 ps at ss. An even number of stages
keeps both delays on the same edge. The design keeps two inverters with nfin=3 gate capacitors on
each (lag1 and lag2 in spice/dll_sample.sp), and the cross-coupled pair of the sense flop was
widened afterwards (see sample-resolution.md). Because the lag is made of gates like the
aperture it cancels, the flip point tracks over corners. Final schematic figures from
bench/div_sample.sh, window delays taken from the el flip point:

| point | el flip | win_lo flip | win_hi flip | delay lo | delay hi |
|---|---|---|---|---|---|
| tt, 25 C | 0.0 ps | -8.0 ps | +8.5 ps | 8.0 ps | 8.5 ps |
| tt, -40 C | 0.0 ps | -8.0 ps | +9.0 ps | 8.0 ps | 9.0 ps |
| tt, 125 C | -0.5 ps | -8.0 ps | +8.0 ps | 7.5 ps | 8.5 ps |
| ss, 125 C | +0.5 ps | -8.5 ps | +10.5 ps | 9.0 ps | 10.0 ps |
| ss, -40 C | +1.0 ps | -9.0 ps | +11.0 ps | 10.0 ps | 10.0 ps |
| ff, -40 C | -0.5 ps | -7.0 ps | +6.5 ps | 6.5 ps | 7.0 ps |
| ff, 125 C | -0.5 ps | -7.5 ps | +6.5 ps | 7.0 ps | 7.0 ps |

The sweep moves ph8 by 0.5 ps a cycle, so each flip point is good to 0.25 ps.
