# Replica amplifier offset at the hot corners

The replica amplifier sets the sink so that it matches the source at vctrl. Its input offset
becomes pump mismatch through the output conductance of source and sink.

## What failed

The first amplifier was a five-transistor stage with an slvt pmos mirror. The pump's dc deck
(bench/pfd_cp_dc.sp, run by bench/pfd_cp.sh) gave -9.8 mV at ff 125 C and 0.35 V and a mismatch
of 2.5% at ss 125 C and 0.45 V, against about 1%. The mirror node sat at 0.53 V while the
output, the sink's gate, sat at 0.38 V, and a stage gain of about 15 turns that drain difference
into offset. The mirror moves most at hot corners.

## Fixes

The pair now folds into an nmos mirror biased near the sink's gate voltage, so output and mirror
sit close together. That held the offset near 1 mV except at 0.45 V when hot, -5.2 mV at ss and
ff 125 C (1.25% at ss), where the pump source leaves saturation and its current, and with it the
sink's gate voltage, drops while the mirror's does not. Wider sources (36 fins, with a six-fin
diode and a three-fin mirror) together with 12-fin pmos switches made it worse, +14 mV at ss 125
C, because the mirror no longer sat at the sink's gate voltage, and were taken back.

The pmos switches alone went to 12 fins, which gives the source 25 mV more at the top of the
window at ss 125 C, and the amplifier's feed and mirror devices went to l=30n for gain. The
offset is now +0.1 to +2.2 mV and the mismatch 0.62% or less over tt, ss and ff at both
temperature ends and 0.25 to 0.45 V (schematic, bench/pfd_cp.sh dc lines).
