* dll_line: ten-stage delay line

.subckt dll_line in_p in_n ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n
+ ph5_p ph5_n ph6_p ph6_n ph7_p ph7_n ph8_p ph8_n vbn vbp b0 b1 b2 b3 vdd vss

* stages, each non-inverting on the pair, so every phase rises on the same input edge
xstage0 in_p in_n ph0_p ph0_n vbn vbp b0 b1 b2 b3 vdd vss dll_stage
xstage1 ph0_p ph0_n ph1_p ph1_n vbn vbp b0 b1 b2 b3 vdd vss dll_stage
xstage2 ph1_p ph1_n ph2_p ph2_n vbn vbp b0 b1 b2 b3 vdd vss dll_stage
xstage3 ph2_p ph2_n ph3_p ph3_n vbn vbp b0 b1 b2 b3 vdd vss dll_stage
xstage4 ph3_p ph3_n ph4_p ph4_n vbn vbp b0 b1 b2 b3 vdd vss dll_stage
xstage5 ph4_p ph4_n ph5_p ph5_n vbn vbp b0 b1 b2 b3 vdd vss dll_stage
xstage6 ph5_p ph5_n ph6_p ph6_n vbn vbp b0 b1 b2 b3 vdd vss dll_stage
xstage7 ph6_p ph6_n ph7_p ph7_n vbn vbp b0 b1 b2 b3 vdd vss dll_stage
xstage8 ph7_p ph7_n ph8_p ph8_n vbn vbp b0 b1 b2 b3 vdd vss dll_stage

* dummy stage loading ph8
xstage9 ph8_p ph8_n tail_p tail_n vbn vbp b0 b1 b2 b3 vdd vss dll_stage

* load tail like a phase with a driver, which the core does not give it
* the dummy driver drives the spine's 100 fF so that its edges stay realistic
xtail_driver tail_p tail_n tail_out vdd vss dll_drv
ctail_spine tail_out vss {100f*cscale*wscale}

* wire loads
cwire_ph0_p ph0_p vss {0.15f*cscale*wscale}
cwire_ph0_n ph0_n vss {0.15f*cscale*wscale}
cwire_ph1_p ph1_p vss {0.15f*cscale*wscale}
cwire_ph1_n ph1_n vss {0.15f*cscale*wscale}
cwire_ph2_p ph2_p vss {0.15f*cscale*wscale}
cwire_ph2_n ph2_n vss {0.15f*cscale*wscale}
cwire_ph3_p ph3_p vss {0.15f*cscale*wscale}
cwire_ph3_n ph3_n vss {0.15f*cscale*wscale}
cwire_ph4_p ph4_p vss {0.15f*cscale*wscale}
cwire_ph4_n ph4_n vss {0.15f*cscale*wscale}
cwire_ph5_p ph5_p vss {0.15f*cscale*wscale}
cwire_ph5_n ph5_n vss {0.15f*cscale*wscale}
cwire_ph6_p ph6_p vss {0.15f*cscale*wscale}
cwire_ph6_n ph6_n vss {0.15f*cscale*wscale}
cwire_ph7_p ph7_p vss {0.15f*cscale*wscale}
cwire_ph7_n ph7_n vss {0.15f*cscale*wscale}
cwire_ph8_p ph8_p vss {0.15f*cscale*wscale}
cwire_ph8_n ph8_n vss {0.15f*cscale*wscale}
cwire_tail_p tail_p vss {0.15f*cscale*wscale}
cwire_tail_n tail_n vss {0.15f*cscale*wscale}
cwire_tail_out tail_out vss {0.15f*cscale*wscale}

.ends dll_line
