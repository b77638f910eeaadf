* offset codes and flags of the core held by the bench

* trim codes through the output resistance of their drivers
* Each bench sets trim_ref_code and trim_fb_code, 0 to 255, in its include.
vtrim_ref0 tr0_drive 0 {vdd*(floor(trim_ref_code/1)-2*floor(trim_ref_code/2))}
vtrim_ref1 tr1_drive 0 {vdd*(floor(trim_ref_code/2)-2*floor(trim_ref_code/4))}
vtrim_ref2 tr2_drive 0 {vdd*(floor(trim_ref_code/4)-2*floor(trim_ref_code/8))}
vtrim_ref3 tr3_drive 0 {vdd*(floor(trim_ref_code/8)-2*floor(trim_ref_code/16))}
vtrim_ref4 tr4_drive 0 {vdd*(floor(trim_ref_code/16)-2*floor(trim_ref_code/32))}
vtrim_ref5 tr5_drive 0 {vdd*(floor(trim_ref_code/32)-2*floor(trim_ref_code/64))}
vtrim_ref6 tr6_drive 0 {vdd*(floor(trim_ref_code/64)-2*floor(trim_ref_code/128))}
vtrim_ref7 tr7_drive 0 {vdd*(floor(trim_ref_code/128)-2*floor(trim_ref_code/256))}
rtrim_ref0 tr0_drive tr0 {1k*rscale}
rtrim_ref1 tr1_drive tr1 {1k*rscale}
rtrim_ref2 tr2_drive tr2 {1k*rscale}
rtrim_ref3 tr3_drive tr3 {1k*rscale}
rtrim_ref4 tr4_drive tr4 {1k*rscale}
rtrim_ref5 tr5_drive tr5 {1k*rscale}
rtrim_ref6 tr6_drive tr6 {1k*rscale}
rtrim_ref7 tr7_drive tr7 {1k*rscale}
vtrim_fb0 tf0_drive 0 {vdd*(floor(trim_fb_code/1)-2*floor(trim_fb_code/2))}
vtrim_fb1 tf1_drive 0 {vdd*(floor(trim_fb_code/2)-2*floor(trim_fb_code/4))}
vtrim_fb2 tf2_drive 0 {vdd*(floor(trim_fb_code/4)-2*floor(trim_fb_code/8))}
vtrim_fb3 tf3_drive 0 {vdd*(floor(trim_fb_code/8)-2*floor(trim_fb_code/16))}
vtrim_fb4 tf4_drive 0 {vdd*(floor(trim_fb_code/16)-2*floor(trim_fb_code/32))}
vtrim_fb5 tf5_drive 0 {vdd*(floor(trim_fb_code/32)-2*floor(trim_fb_code/64))}
vtrim_fb6 tf6_drive 0 {vdd*(floor(trim_fb_code/64)-2*floor(trim_fb_code/128))}
vtrim_fb7 tf7_drive 0 {vdd*(floor(trim_fb_code/128)-2*floor(trim_fb_code/256))}
rtrim_fb0 tf0_drive tf0 {1k*rscale}
rtrim_fb1 tf1_drive tf1 {1k*rscale}
rtrim_fb2 tf2_drive tf2 {1k*rscale}
rtrim_fb3 tf3_drive tf3 {1k*rscale}
rtrim_fb4 tf4_drive tf4 {1k*rscale}
rtrim_fb5 tf5_drive tf5 {1k*rscale}
rtrim_fb6 tf6_drive tf6 {1k*rscale}
rtrim_fb7 tf7_drive tf7 {1k*rscale}

* flags into the logic's input gates
cinput_early early 0 {0.5f*cscale}
cinput_rail_lo rail_lo 0 {0.5f*cscale}
cinput_near_lo near_lo 0 {0.5f*cscale}
cinput_near_hi near_hi 0 {0.5f*cscale}
cinput_rail_hi rail_hi 0 {0.5f*cscale}

* rail flags started at the levels that the held vctrl gives against the ladder's assert taps
* The comparators' operating point is not found from nothing, so each comparator's output stage
* starts on its side. The taps are 0.24, 0.46, 0.54 and 0.78 of vdd. Within a comparator's offset
* of its tap the side is not known, and a start on the wrong side fails, so the include's
* rail_flip starts the comparator whose tap lies nearest vctrl on its other side for a second
* attempt.
.param rail_d0={abs(vctrl_level-0.24*vdd)} rail_d1={abs(vctrl_level-0.46*vdd)}
.param rail_d2={abs(vctrl_level-0.54*vdd)} rail_d3={abs(vctrl_level-0.78*vdd)}
.param rail_dmin={min(min(rail_d0,rail_d1),min(rail_d2,rail_d3))}
.param rail_s0={(vctrl_level < 0.24*vdd) != (rail_flip*(rail_d0 == rail_dmin)) ? 1 : 0}
.param rail_s1={(vctrl_level < 0.46*vdd) != (rail_flip*(rail_d1 == rail_dmin)) ? 1 : 0}
.param rail_s2={(vctrl_level > 0.54*vdd) != (rail_flip*(rail_d2 == rail_dmin)) ? 1 : 0}
.param rail_s3={(vctrl_level > 0.78*vdd) != (rail_flip*(rail_d3 == rail_dmin)) ? 1 : 0}
.ic v(rail_lo)={rail_s0*vdd} v(xcore.xrail.xrail_lo.second)={rail_s0*vdd} v(xcore.xrail.xrail_lo.flag_b)={(1-rail_s0)*vdd}
.ic v(near_lo)={rail_s1*vdd} v(xcore.xrail.xnear_lo.second)={rail_s1*vdd} v(xcore.xrail.xnear_lo.flag_b)={(1-rail_s1)*vdd}
.ic v(near_hi)={rail_s2*vdd} v(xcore.xrail.xnear_hi.second)={rail_s2*vdd} v(xcore.xrail.xnear_hi.flag_b)={(1-rail_s2)*vdd}
.ic v(rail_hi)={rail_s3*vdd} v(xcore.xrail.xrail_hi.second)={rail_s3*vdd} v(xcore.xrail.xrail_hi.flag_b)={(1-rail_s3)*vdd}
