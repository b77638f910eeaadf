* lane interpolators' input stages alone

* Every tap phase drives one interpolator input stage, as in dll_pi, and the lane clocks are left
* out. The lock search runs on this set and checks its point with the interpolators in place.
xpil00 tap0 vdd 0 dll_pi_load
xpil01 tap1 vdd 0 dll_pi_load
xpil02 tap2 vdd 0 dll_pi_load
xpil03 tap3 vdd 0 dll_pi_load
xpil04 tap4 vdd 0 dll_pi_load
xpil05 tap5 vdd 0 dll_pi_load
xpil06 tap6 vdd 0 dll_pi_load
xpil07 tap7 vdd 0 dll_pi_load
xpil10 ta0 vdd_aux 0 dll_pi_load
xpil11 ta1 vdd_aux 0 dll_pi_load
xpil12 ta2 vdd_aux 0 dll_pi_load
xpil13 ta3 vdd_aux 0 dll_pi_load
xpil14 ta4 vdd_aux 0 dll_pi_load
xpil15 ta5 vdd_aux 0 dll_pi_load
xpil16 ta6 vdd_aux 0 dll_pi_load
xpil17 ta7 vdd_aux 0 dll_pi_load
xpil20 tb0 vdd_aux 0 dll_pi_load
xpil21 tb1 vdd_aux 0 dll_pi_load
xpil22 tb2 vdd_aux 0 dll_pi_load
xpil23 tb3 vdd_aux 0 dll_pi_load
xpil24 tb4 vdd_aux 0 dll_pi_load
xpil25 tb5 vdd_aux 0 dll_pi_load
xpil26 tb6 vdd_aux 0 dll_pi_load
xpil27 tb7 vdd_aux 0 dll_pi_load
xpil30 tc0 vdd_aux 0 dll_pi_load
xpil31 tc1 vdd_aux 0 dll_pi_load
xpil32 tc2 vdd_aux 0 dll_pi_load
xpil33 tc3 vdd_aux 0 dll_pi_load
xpil34 tc4 vdd_aux 0 dll_pi_load
xpil35 tc5 vdd_aux 0 dll_pi_load
xpil36 tc6 vdd_aux 0 dll_pi_load
xpil37 tc7 vdd_aux 0 dll_pi_load
