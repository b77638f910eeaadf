# Line: control device out of saturation at the fast end

## What failed

In the first bias the control current flowed straight into the head diode. At ss 125 C and
vctrl 0.45 V the head current rose 3.4% for a 3% supply step, against 1.4% at vctrl 0.25 V. The
run was dll_bias alone with replica head and foot devices at a fixed drain voltage, vdd at
0.665 V and 0.685 V (schematic figures).

## Cause

The head diode sits about 0.35 V below vdd at ss, so its node was near 0.32 V while the control
device's source, vctrl less a gate-source drop, was near 0.25 V. With 70 mV across it the control
device was in triode, and its current followed the supply through the diode voltage.

## Fix

The control and offset currents now sum into a wide, low-density PMOS diode (sum) whose node sits
near vdd - 0.19 V. Two mirrors of it feed the foot diode directly and the head diode through a
stacked NMOS mirror. The head current's sensitivity at vctrl 0.45 V fell to 0.6, of which about
0.27 is the replica head's own output conductance.
