dll_ctrl_cosim pin order check

* digital stimulus through bridges
vclk clk 0 PULSE(0 0.7 0 10p 10p 5n 10n)
vrst rst_n 0 PULSE(0 0.7 22n 10p 10p 10u 20u)
* at 650 ns the word turns from s0..s3 high to s8 alone high, which has no edge over s0..s7
vearly early 0 PULSE(0.7 0 650n 10p 10p 10u 20u)
vlate s8 0 PULSE(0 0.7 650n 10p 10p 10u 20u)
vhigh high 0 0.7
vlow low 0 0
aadc [clk rst_n high low low low low low early early early early low low low low s8 high low high]
+ [dclk drst_n denable doverride dforced3 dforced2 dforced1 dforced0
+  ds0 ds1 ds2 ds3 ds4 ds5 ds6 ds7 ds8 del dwin_lo dwin_hi] to_digital
.model to_digital adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p

* controller, din[19] first and dout[8] first
actrl [dclk drst_n denable doverride dforced3 dforced2 dforced1 dforced0
+  ds0 ds1 ds2 ds3 ds4 ds5 ds6 ds7 ds8 del dwin_lo dwin_hi]
+ [dhold den dband3 dband2 dband1 dband0 dlock dlol dcal_fail] ctrl
.model ctrl d_cosim simulation="./dll_ctrl_cosim.so"

adac [dhold den dband3 dband2 dband1 dband0 dlock dlol dcal_fail]
+ [hold en band3 band2 band1 band0 lock lol cal_fail] to_analog
.model to_analog dac_bridge out_low=0 out_high=0.7 t_rise=10p t_fall=10p

.control
tran 0.1n 800n
let band = (v(band3) * 8 + v(band2) * 4 + v(band1) * 2 + v(band0)) / 0.7
meas tran first_trial find band at=100n
meas tran hold_search find v(hold) at=100n
meas tran en_rise when v(en)=0.35 rise=1
meas tran band_found find band at=400n
meas tran lock_rise when v(lock)=0.35 rise=1
meas tran lock_end find v(lock) at=790n
meas tran lol_end find v(lol) at=790n
meas tran hold_end find v(hold) at=790n
meas tran cal_fail_end find v(cal_fail) at=790n
echo "cosim_check_done"
.endc
.end
