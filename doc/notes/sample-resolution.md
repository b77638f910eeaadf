# dll_sample: slow resolution of the sense flop

The resolve bench (bench/div_sample_resolve.sp) moves the rising edge of ph8 against the rising
edge of ph0 by bisection, 18 trials, and takes the time from the early-late flop's clock crossing
mid-swing to the two sense nodes lying half a supply apart. In the first cut the cross-coupled
pair of the StrongARM was nfin=2 (nmos) and nfin=1 (pmos). At tt, 25 C the decision took 22 ps
with ph8 2.7 ps from the balance point and 45 ps at 0.07 ps, and below about 1 fs it did not
come within the 90 ps that run looked at. At 4.8 GHz the flop has about 100 ps of clock high
before it precharges.

Widening the pair to nfin=3 and nfin=2 brought the time constant to about 5 ps. A wider tail
(nfin=4) with an nfin=4 pair, or a shorting device of nfin=2, gave no further gain in the same
run. Taking the shorting device out made it worse, with no decision within 90 ps already 0.5 ps
from balance, as the foot of the side whose input has turned off is then left floating.

The first runs of the bench also misread the outcome at ss, 125 C. One ended while the NAND latch
was still switching, so the bisection closed on the latch's transition instead of the balance
point, and another measured the power-up pulse of the clock tree as the first clock edge. The
deck now ends after the flop has precharged and looks for the clock edge after 0.26 ns.

Final schematic figures, from bench/div_sample.sh:

| point | balance, ph8 minus ph0 | time constant | decision 2.5 to 3 ps from balance | decision at 0.05 fs |
|---|---|---|---|---|
| tt, 25 C | 0.00 ps | 5.1 ps | 27 ps | 68 ps |
| ss, 125 C | 0.50 ps | 6.2 ps | 42 ps | 100 ps |

At ss the deepest trials use nearly all of the clock-high time, and the NAND latch is left at a
partial level when the flop precharges, which the latch then resolves on its own. The el and
window outputs pass through a second sense flop on clk_lg and a latch that opens half a clk_lg
cycle later before the logic sees them, so a late decision here costs one read at most.
