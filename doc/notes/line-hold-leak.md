# Line: hold level floating when hold is low

## What failed

To save power, the hold divider was switched off with hold. At 125 C the open hold switch then
leaked 14 to 17 nA from vctrl, against a limit of 10 nA. The run was dll_bias alone with vctrl
forced to 0.25 V and 0.45 V and hold low, at ss 125 C and ff 125 C (schematic figures).

## Cause

With the divider off the hold level floated, and leakage pulled it to 0.62 to 0.67 V. The pass
devices then had up to 0.4 V across them with little reverse gate drive.

## Fix

A weak divider of 200 kohm stays on and holds the level at 0.6 vdd, so the open switch sees at
most 0.2 V, and both pass devices see a reverse gate drive of 0.2 V or more. The leak is below
0.1 nA at every corner, and the strong divider still settles a 0.5 pF loop capacitor from 0 V to
within 5 mV of the level in 2.9 to 5.0 ns.
