dll_ctrl_cosim pin order check

* digital stimulus through bridges
vclk clk 0 PULSE(0 0.7 0 10p 10p 5n 10n)
vrst rst_n 0 PULSE(0 0.7 22n 10p 10p 10u 20u)
* at 4.6 us the word turns from s0..s3 high to s8 alone high, which has no edge over s0..s7
vword word 0 PULSE(0.7 0 4600n 10p 10p 10u 20u)
vlate s8 0 PULSE(0 0.7 4600n 10p 10p 10u 20u)
* near_hi throughout, which steps nothing, rail_hi at 2 us and rail_lo at 3 us
vrail_hi rail_hi 0 PULSE(0 0.7 2000n 10p 10p 100n 20u)
vrail_lo rail_lo 0 PULSE(0 0.7 3000n 10p 10p 100n 20u)
* forced magnitude 0xe5 from 4.0 to 4.4 us, with the sign set from 4.2 us
voverride override 0 PULSE(0 0.7 4000n 10p 10p 400n 20u)
vsign sign 0 PULSE(0 0.7 4200n 10p 10p 10u 20u)
vhigh high 0 0.7
vlow low 0 0
aadc [clk rst_n high low low low low low word word word word low low low low s8 high low high
+  override sign high high high low low high low high rail_lo rail_hi low high]
+ [dclk drst_n denable doverride dforced3 dforced2 dforced1 dforced0
+  ds0 ds1 ds2 ds3 ds4 ds5 ds6 ds7 ds8 del dwin_lo dwin_hi
+  doffover dsign dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+  drail_lo drail_hi dnear_lo dnear_hi] to_digital
.model to_digital adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p

* controller, din[34] first and dout[24] first
* The arbiter is early = trim_fb[0], so code 0 reads late and code 1 early, and the search
* ends at code 0 after two trials.
actrl [dclk drst_n denable doverride dforced3 dforced2 dforced1 dforced0
+  ds0 ds1 ds2 ds3 ds4 ds5 ds6 ds7 ds8 del dwin_lo dwin_hi
+  doffover dsign dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+  dfb0 drail_lo drail_hi dnear_lo dnear_hi]
+ [dhold den dband3 dband2 dband1 dband0 dlock dlol dcal_fail
+  dref7 dref6 dref5 dref4 dref3 dref2 dref1 dref0 dfb7 dfb6 dfb5 dfb4 dfb3 dfb2 dfb1 dfb0] ctrl
.model ctrl d_cosim simulation="./dll_ctrl_cosim.so"

adac [dhold den dband3 dband2 dband1 dband0 dlock dlol dcal_fail
+  dref7 dref6 dref5 dref4 dref3 dref2 dref1 dref0 dfb7 dfb6 dfb5 dfb4 dfb3 dfb2 dfb1 dfb0]
+ [hold en band3 band2 band1 band0 lock lol cal_fail
+  ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref0 fb7 fb6 fb5 fb4 fb3 fb2 fb1 fb0] to_analog
.model to_analog dac_bridge out_low=0 out_high=0.7 t_rise=10p t_fall=10p

.control
tran 0.1n 4800n
let band = (v(band3) * 8 + v(band2) * 4 + v(band1) * 2 + v(band0)) / 0.7
let trim_ref = (v(ref7) * 128 + v(ref6) * 64 + v(ref5) * 32 + v(ref4) * 16 + v(ref3) * 8 + v(ref2) * 4 + v(ref1) * 2 + v(ref0)) / 0.7
let trim_fb = (v(fb7) * 128 + v(fb6) * 64 + v(fb5) * 32 + v(fb4) * 16 + v(fb3) * 8 + v(fb2) * 4 + v(fb1) * 2 + v(fb0)) / 0.7
meas tran first_trial find band at=100n
meas tran hold_search find v(hold) at=100n
meas tran en_rise when v(en)=0.35 rise=1
meas tran band_found find band at=400n
meas tran hold_near find v(hold) at=1000n
meas tran band_near find band at=1000n
meas tran lock_rise when v(lock)=0.35 rise=1
meas tran band_lock find band at=1900n
meas tran code_lock find trim_fb at=1900n
meas tran lol_rail_hi find v(lol) at=2100n
meas tran band_rail_hi find band at=2900n
meas tran lock_rail_hi find v(lock) at=2900n
meas tran band_rail_lo find band at=3900n
meas tran lock_rail_lo find v(lock) at=3900n
meas tran fb_forced find trim_fb at=4100n
meas tran ref_forced_fb find trim_ref at=4100n
meas tran ref_forced find trim_ref at=4300n
meas tran fb_forced_ref find trim_fb at=4300n
meas tran ref_kept find trim_ref at=4500n
meas tran lock_forced find v(lock) at=4500n
meas tran lock_end find v(lock) at=4740n
meas tran lol_end find v(lol) at=4740n
meas tran hold_end find v(hold) at=4740n
meas tran cal_fail_end find v(cal_fail) at=4740n
echo "cosim_check_done"
.endc
.end
