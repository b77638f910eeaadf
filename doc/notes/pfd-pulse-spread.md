# PFD reset pulse spread over corners

The detector's reset-limited pulses must last 25 to 40 ps at every corner, which allows the
slowest point only 1.6 times the fastest.

## What failed

The first cut used three stacked slvt inverters of two fins as the reset delay, behind a NAND
and a NOR of near minimum size. In bench/pfd_cp.sh at tt 25 C (deck gain_0, zero offset, 0.35 V)
the up pulse lasted 51 ps. With one stacked stage and the reset devices doubled, the flop output
lasted 26.0 ps at tt, 34.8 ps at ss 125 C and 20.7 ps at ff -40 C. Two more inverters brought tt
to 29.7 ps, with 40.0 ps at ss and 23.5 ps at ff, a ratio of 1.70, so no delay could put both
ends inside the window. These are schematic figures from the same deck.

## Cause

Every local net carries a wire load that scales with cscale, 1.2 at ss and 0.8 at ff, on top of
the devices' own spread, and hot devices are slow at full swing. A kit check of single stages
with wire loads gave a ratio of ss 125 C to ff -40 C of 2.2 for a one-fin slvt inverter, 1.8 for
a four-fin one and 1.7 for a stacked six-fin stage.

## Fix

The NAND that detects both outputs now discharges a long-gate nmos capacitor (nmos_rvt l=240n
nfin=13) on both_b, and a plain inverter follows it. Gate capacitance falls with the thicker ss
oxide and rises with the thinner ff oxide, which offsets the devices' speed. A chain stage
loaded this way varied 1.24 to 1 over the seven corner and temperature points, where wire-loaded
stages varied 1.7 to 2.2. A pmos capacitor on the rising reset node did less (1.34 to 1),
because its slow ramp stretched the NOR behind it, and an nmos capacitor on a rising node did
nothing until the node passed its threshold.

With the fix, bench/pfd_cp.sh gives pulses of 26.8 to 37.7 ps over tt, ss and ff at both
temperature ends (30.8 ps up and 30.0 ps down at tt 25 C), the same at 2.4 GHz.
