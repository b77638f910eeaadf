# Mismatch bench of the four-tap star

The mismatch bench (`bash bench/star.sh mismatch`, circuit `bench/star.sp`) gives every
transistor instance of the core, the lane interpolators and the lane clock loads a threshold
offset `delvtrand={agauss(0,0.01,1)}`, that is 10 mV sigma, and runs fixed seeds at 4.8 GHz.
The circuit without offsets is locked first, with its band chosen as the calibration chooses it.
Every seed then starts from that lock point and its slopes and is brought to the vctrl where its
own pump's mean current into the held vctrl node is zero, so each seed carries its own detector
and pump offsets. The figure is the worst of the 32 adjacent spacings (eight at each tap, ph7 to
the next cycle's ph0 included) against period/8, with every code at zero, over all seeds. The
spacings are taken at the interpolator inputs (the tap nodes), each edge paired with its own
input cycle, and averaged over the two measured cycles.

CI runs one seed at each corner. You run 20 seeds at tt, ss and ff with

    make mismatch JOBS=2

## Results

RESULTS
