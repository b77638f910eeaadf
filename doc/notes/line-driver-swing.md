# Line: phase driver too weak for the spine

## What failed

With 2, 6 and 24 fins in its three stages, dll_drv took five edges to settle its delay at
7.2 GHz: the latency from ph8 to the spine fell from 65 ps to 56 ps. With 2, 10 and 40 fins, the
spine swung only from 0.03 V to 0.56 V at ss 125 C and 4.8 GHz, with vdd at 0.665 V. The runs
were the line bench circuit at tt 25 C, band 0, vctrl 0.45 V, and at ss 125 C, band 1, vctrl
0.38 V (schematic figures).

## Cause

The driver's output stage charges four branches, about 100 fF. It was too weak to reach the rail
within half a period, so each edge started where the last one left off.

## Fix

The stages are 3, 16 and 64 fins. At ss 125 C and 4.8 GHz the spine swings from 0.002 V to
0.642 V and the taps swing fully. At tt 25 C and 4.8 GHz, locked in band 3, nine drivers with
four branches each and two monitor inverters on every branch end draw 2.96 mW, against the 3 mW
budget for drivers and branches (schematic, the line bench circuit with real branches on every
phase and the supplies split).
