# Pump charge at zero offset from the switch hand-over

The pump steers its source and sink between vctrl and the idle node, so at zero offset the net
charge depends on how each switch pair hands the current over.

## What failed

The first transient run (bench/pfd_cp.sh, deck gain_0, tt 25 C, 0.35 V) put -104 aC a cycle into
vctrl, a static error of -1.24 ps against 0.5 ps. The sink node fell to 10 mV at every down
turn-on. dnb, which comes through the pass gate, fell 3 ps before dn rose through its inverter
pair, so both nmos switches were off for a moment, the sink emptied its own node, and the node
then refilled from vctrl.

## First fix and what it left

The output stages were skewed so that every switch turns on fast and off slowly, which makes
each pair conduct together through the hand-over. This overshot to +100 aC, and trimming the
output stages brought tt to about 0.1 ps. The error then moved with temperature, -0.49 ps at ss
-40 C and +0.48 ps at ff 125 C. The pass-gate path still ran 2 to 3 ps ahead of the inverter
path. That pushed the pmos pair's crossing well below its turn-on level but left the nmos pair
crossing near mid supply, below its own, so the sink still dipped to 90 mV at ss -40 C.

## Fix

The first inverter of each driver now has three fins and the pass gate one, so both paths take
the same time and both pairs overlap alike. The output stages pull up with 4 fins and down with
5 for the pmos switches, and up with 5 and down with 3 for the nmos switches. A one-fin dummy
gate on dn_pass trims the remaining 0.3 ps. With the replica fix of cp-replica-offset.md the
static error over tt, ss and ff at both temperature ends and vctrl 0.25, 0.35 and 0.45 V lies
between -0.21 and +0.20 ps (schematic, bench/pfd_cp.sh).
